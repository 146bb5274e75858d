#!/usr/bin/env python3
"""Types out the cycle-by-cycle stimulus, initial cell states and read checks of the slice benches."""

import argparse
import pathlib
import re
import struct
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import type_column  # noqa: E402
from type_netlists import BUILT_ROWS  # noqa: E402

PERIOD_NS = 10.0
FIRST_RISE_NS = 1.0
EDGE_NS = 0.1
STROBE_NS = 4.0
LATE_STROBE_NS = 9.5
# a plan that ends on a check stops after its late strobe, before the next clock rise
CHECK_TAIL_NS = LATE_STROBE_NS + 0.25
ROWS = 64
READ_ROWS = (0, 1, 7, 8, 31, 32, 62, 63)
FUNCTION_ORDER = {False: (0, 1, 8, 7, 32, 31, 62, 63), True: (1, 0, 7, 8, 31, 32, 63, 62)}
SENTINEL = "-1e9"
AGGRESSOR_ROW = 40
# two rows of zeros that differ in one address bit, as rows 0 and 1 do
ZERO_ROWS = (5, 7)
# reset lets go 0.8 ns before the first clock edge and READY rises at the second edge, so cycle 2 takes
# the first access
RESET_RELEASE_NS = 0.2
WAKE_CYCLES = 2
# the headers turn off at the second of these, and vvdd is below 1 mV when pd falls at ss cold and ff hot
SLEEP_CYCLES = 6
PINS = ["pd", "rst_n", "re"] + [f"ra{k}" for k in range(6)] + ["we"] + [f"wa{k}" for k in range(6)] + ["wd"]
PORT_B_PINS = ["re_b"] + [f"ra_b{k}" for k in range(6)]

# whole macro
BITS = 16
POWER_RAMP_NS = 10.0
MACRO_START_NS = 20.0
MACRO_WORDS = {63: 0xA5C3, 0: 0x5A3C, 32: 0x0FF0}
MACRO_AGGRESSOR_ROW = 32


def checkerboard_bit(row, inverse):
    """Bit 15 of 0x5555 on even rows and 0xaaaa on odd rows, or the inverse."""
    return (row & 1) ^ int(inverse)


class Plan:
    """Inputs of each cycle, applied at the clock fall before the edge that samples them."""

    def __init__(self, bits=1, start_ns=0.0):
        self.bits = bits
        self.start_ns = start_ns
        self.cycles = []
        self.checks = []
        self.checks_b = []
        self.changes = {}
        self.clock_cycles = None
        self.extra_control = []
        self.step_ns = 0.05
        self.tail_ns = None
        self.reset_release_ns = RESET_RELEASE_NS

    def cycle(self, pd=0, read=None, write=None, expect=None, hold=None, pd_change_ns=None,
              read_b=None, expect_b=None):
        levels = {"pd": pd, "rst_n": 1, "re": 0, "we": 0, "re_b": 0}
        levels.update({pin: 0 for pin in self.data_pins()})
        levels.update({f"ra{k}": 0 for k in range(6)})
        levels.update({f"wa{k}": 0 for k in range(6)})
        levels.update({f"ra_b{k}": 0 for k in range(6)})
        if read is not None:
            levels["re"] = 1
            levels.update({f"ra{k}": (read >> k) & 1 for k in range(6)})
        if read_b is not None:
            levels["re_b"] = 1
            levels.update({f"ra_b{k}": (read_b >> k) & 1 for k in range(6)})
        if write is not None:
            row, data = write
            levels["we"] = 1
            levels.update({pin: (data >> bit) & 1 for bit, pin in enumerate(self.data_pins())})
            levels.update({f"wa{k}": (row >> k) & 1 for k in range(6)})
        index = len(self.cycles)
        self.cycles.append(levels)
        if pd_change_ns is not None:
            self.changes[(index, "pd")] = pd_change_ns
        if expect is not None:
            self.checks.append(("read", index, read, expect))
        if hold is not None:
            self.checks.append(("hold", index, None, hold))
        if expect_b is not None:
            self.checks_b.append(("read", index, read_b, expect_b))
        return index

    def data_pins(self):
        return ["wd"] if self.bits == 1 else [f"wd{bit}" for bit in range(self.bits)]

    def pins(self):
        return PINS[:-1] + self.data_pins() + PORT_B_PINS

    def edge_ns(self, index):
        return self.start_ns + FIRST_RISE_NS + PERIOD_NS * index

    def stop_ns(self):
        if self.tail_ns is not None:
            return self.edge_ns(len(self.cycles) - 1) + self.tail_ns
        return self.edge_ns(len(self.cycles)) + 1.0


def pwl_lines(plan):
    reset_ns = plan.start_ns + plan.reset_release_ns
    lines = []
    clock = []
    clock_cycles = len(plan.cycles) + 1 if plan.clock_cycles is None else plan.clock_cycles
    for index in range(clock_cycles):
        rise = plan.edge_ns(index)
        fall = rise + PERIOD_NS / 2
        clock += [(rise - EDGE_NS / 2, 0), (rise + EDGE_NS / 2, 1), (fall - EDGE_NS / 2, 1), (fall + EDGE_NS / 2, 0)]
    lines.append(pwl("clk", [(0, 0)] + clock))
    for pin in plan.pins():
        points = []
        previous = None
        for index, levels in enumerate(plan.cycles):
            level = levels[pin]
            if pin == "rst_n" and index == 0:
                points += [(0, 0), (reset_ns, 0), (reset_ns + EDGE_NS, 1)]
                previous = 1
                continue
            change = plan.edge_ns(index) + plan.changes.get((index, pin), -PERIOD_NS / 2)
            if previous is None:
                points.append((0, level))
            elif level != previous:
                points += [(change, previous), (change + EDGE_NS, level)]
            previous = level
        lines.append(pwl(pin, points))
    return lines


def pwl(pin, points):
    body = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in points)
    return f"v{pin}_source {pin}_source 0 pwl({body})"


def initial_states(data):
    """Every built row's cell, then each segment's lumped cell of the rows that are not built, which hold 0."""
    idle = sorted(set(data) - set(BUILT_ROWS))
    if any(data[row] for row in idle):
        raise ValueError(f"rows {idle} are lumped as cells holding 0")
    lines = []
    for row in BUILT_ROWS:
        bit = data.get(row, 0)
        q = "{vdd}" if bit else "0"
        qb = "0" if bit else "{vdd}"
        lines.append(f".ic v(xslice.xcolumn.xcell{row}.q)={q} v(xslice.xcolumn.xcell{row}.qb)={qb}")
    for segment in type_column.idle_counts(BUILT_ROWS):
        lines.append(f".ic v(xslice.xcolumn.xidle{segment}.q)=0 v(xslice.xcolumn.xidle{segment}.qb)={{vdd}}")
    return lines


def check_lines(plan):
    """Control lines that strobe rd and rd_b at 4.0 ns and at the end of each checked cycle.

    Access is taken only where the pin had to change, from the clock pin's rise to the pin crossing half supply.
    """
    control = [
        "meas tran supply_level find v(vdd) at=0.5n",
        "let half = supply_level/2",
    ]
    if plan.checks:
        control += port_check_lines(plan, plan.checks, "")
    if plan.checks_b:
        control += port_check_lines(plan, plan.checks_b, "_b")
    return control


def port_check_lines(plan, checks, port):
    """The read and hold checks of one port, whose pin, measures and figures all carry the port's suffix."""
    node = f"v(rd{port})"
    bits_read, bits_wrong, hold_wrong = f"bits_read{port}", f"bits_wrong{port}", f"hold_wrong{port}"
    access_ns, access_count = f"access_ns{port}", f"access_count{port}"
    control = [f"let {name} = 0" for name in (bits_read, bits_wrong, hold_wrong, access_ns, access_count)]
    for number, (kind, index, row, expect) in enumerate(checks):
        edge = plan.edge_ns(index)
        name = f"{port}{number}"
        wrong = hold_wrong if kind == "hold" else bits_wrong
        low = "<" if expect else ">"
        control += [
            f"meas tran rd_before{name} find {node} at={edge:.3f}n",
            f"meas tran rd_early{name} find {node} at={edge + STROBE_NS:.3f}n",
            f"meas tran rd_late{name} find {node} at={edge + LATE_STROBE_NS:.3f}n",
            f"if rd_early{name} {low} half | rd_late{name} {low} half",
            f"  let {wrong} = {wrong} + 1",
        ]
        if kind == "read":
            control += [
                f"else",
                f"  if rd_before{name} {low} half",
                f"    meas tran clock{name} when v(clk)=$&half rise=1 from={edge - 1:.3f}n",
                f"    meas tran rd_valid{name} when {node}=$&half cross=1 from={edge:.3f}n",
                f"    let access{name} = (rd_valid{name} - clock{name}) * 1e9",
                f"    let {access_count} = {access_count} + 1",
                f"    if access{name} > {access_ns}",
                f"      let {access_ns} = access{name}",
                f"    end",
                f"  end",
            ]
        control.append("end")
        if kind == "read":
            control.append(f"let {bits_read} = {bits_read} + 1")
    control += [
        f"let {bits_wrong} = {bits_wrong} + {hold_wrong}",
        f"echo {bits_read} = $&{bits_read}",
        f"echo {bits_wrong} = $&{bits_wrong}",
        f"echo {hold_wrong} = $&{hold_wrong}",
        f"echo {access_count} = $&{access_count}",
        f"echo {access_ns} = $&{access_ns}",
    ]
    return control


def function_plan():
    """Each row of the pattern is written in the cycle that reads back the row written before it.

    The cells start in the inverse pattern, so every write flips its cell, and adjacent rows of the order
    differ in bit 15, so the data written beside each read is its complement and pulls wbl low under a 1.
    Port b reads the row written two cycles before, which holds the complement of port a's row and the
    data being written, so a 1 on rbl_b floats beside a falling wblb. The rows of each pair are neighbours.
    The last three cycles have both ports read one row, then port b read alone beside both writes of row 40.
    """
    plan = Plan()
    for _ in range(WAKE_CYCLES):
        plan.cycle()
    order = [(row, checkerboard_bit(row, inverse)) for inverse in (False, True) for row in FUNCTION_ORDER[inverse]]
    for index, written in enumerate(order):
        ports = {}
        if index >= 1:
            ports.update(read=order[index - 1][0], expect=order[index - 1][1])
        if index >= 2:
            ports.update(read_b=order[index - 2][0], expect_b=order[index - 2][1])
        plan.cycle(write=written, **ports)
    (row, last), (row_before, before) = order[-1], order[-2]
    plan.cycle(read=row, write=(AGGRESSOR_ROW, 1 - last), expect=last, read_b=row, expect_b=last)
    plan.cycle(write=(AGGRESSOR_ROW, 1), hold=last, read_b=row, expect_b=last)
    plan.cycle(write=(AGGRESSOR_ROW, 0), hold=last, read_b=row_before, expect_b=before)

    # port b's phases in a read of a 0 with a read before it, from the clock pin's rise, and how far the
    # bitline has fallen below vref when the replica fires and when amp_b rises
    edge = plan.edge_ns(WAKE_CYCLES + 4)
    plan.extra_control = [
        f"meas tran timed_clock when v(clk)=$&half rise=1 from={edge - 1:.3f}n",
        f"meas tran pre_b_end when v(xslice.az_b)=$&half fall=1 from={edge:.3f}n",
        f"meas tran replica_fire when v(xslice.xreplica.fire)=$&half rise=1 from={edge:.3f}n",
        f"meas tran chain_amp when v(xslice.amp_chain_b)=$&half rise=1 from={edge:.3f}n",
        f"meas tran amp_b_rise when v(xslice.amp_b)=$&half rise=1 from={edge:.3f}n",
        "let pre_b_end_ns = (pre_b_end - timed_clock) * 1e9",
        "let replica_fire_ns = (replica_fire - timed_clock) * 1e9",
        "let chain_amp_ns = (chain_amp - timed_clock) * 1e9",
        "let amp_b_ns = (amp_b_rise - timed_clock) * 1e9",
        "let amp_b_set_by_replica = 0",
        "if replica_fire > chain_amp",
        "  let amp_b_set_by_replica = 1",
        "end",
        "meas tran rbl_b_at_fire find v(xslice.rbl_b) at=$&replica_fire",
        "meas tran vref_at_fire find v(vref) at=$&replica_fire",
        "meas tran rbl_b_at_amp find v(xslice.rbl_b) at=$&amp_b_rise",
        "meas tran vref_at_amp find v(vref) at=$&amp_b_rise",
        "let below_vref_at_fire_mv = (vref_at_fire - rbl_b_at_fire) * 1e3",
        "let below_vref_at_amp_b_mv = (vref_at_amp - rbl_b_at_amp) * 1e3",
        "echo pre_b_end_ns = $&pre_b_end_ns", "echo replica_fire_ns = $&replica_fire_ns",
        "echo chain_amp_ns = $&chain_amp_ns", "echo amp_b_ns = $&amp_b_ns",
        "echo amp_b_set_by_replica = $&amp_b_set_by_replica",
        "echo below_vref_at_fire_mv = $&below_vref_at_fire_mv",
        "echo below_vref_at_amp_b_mv = $&below_vref_at_amp_b_mv",
    ]

    # port a's bitline in its read of far row 62, a 0: below vref when amp rises, and its whole swing, which
    # the read wordline's pulse bounds and the precharge restores
    edge = plan.edge_ns(next(index for kind, index, row, _ in plan.checks if kind == "read" and row == 62))
    plan.extra_control += [
        f"meas tran amp_rise when v(xslice.amp)=$&half rise=1 from={edge:.3f}n",
        "meas tran rbl_at_amp find v(xslice.rbl) at=$&amp_rise",
        "meas tran vref_at_amp find v(vref) at=$&amp_rise",
        f"meas tran rbl_least min v(xslice.rbl) from={edge:.3f}n to={edge + PERIOD_NS / 2:.3f}n",
        "let below_vref_at_amp_mv = (vref_at_amp - rbl_at_amp) * 1e3",
        "let rbl_swing_mv = (supply_level - rbl_least) * 1e3",
        "echo below_vref_at_amp_mv = $&below_vref_at_amp_mv", "echo rbl_swing_mv = $&rbl_swing_mv",
    ]
    plan.tail_ns = CHECK_TAIL_NS
    return plan, {row: checkerboard_bit(row, True) for row in READ_ROWS}


def wake_plan():
    """Two sleeps: the first released just after an edge (longest wake), the second 1 ns before one (shortest rail time)."""
    plan = Plan()
    refused = dict(read=1, write=(63, 0), read_b=1)
    for _ in range(WAKE_CYCLES):
        plan.cycle()
    plan.cycle(write=(0, 1))
    control = ["let wake_ns = 0", "let vvdd_sleep_mv = 0", "let vvdd_e2_pct = 100", "let peak_idd_ma = 0"]
    for episode, (release_ns, first_read) in enumerate(((-PERIOD_NS + 0.3, (5, 1)), (-1.0, (6, 0))), start=1):
        plan.cycle(pd=1, write=(first_read[0], first_read[1]), read=0, expect=1, read_b=63, expect_b=1)
        for _ in range(SLEEP_CYCLES):
            plan.cycle(pd=1, **refused)
        plan.cycle(pd=0, pd_change_ns=release_ns, **refused)
        second_edge = plan.edge_ns(plan.cycle(**refused))
        control += [
            f"meas tran pd_fall{episode} when v(pd)=$&half fall={episode}",
            f"meas tran ready_rise{episode} when v(ready)=$&half rise={episode + 1}",
            f"let wake{episode} = (ready_rise{episode} - pd_fall{episode}) * 1e9",
            f"echo wake{episode}_ns = $&wake{episode}",
            f"if wake{episode} > wake_ns",
            f"  let wake_ns = wake{episode}",
            "end",
            f"meas tran vvdd_released{episode} find v(xslice.vvdd) at=$&pd_fall{episode}",
            f"if vvdd_released{episode} * 1e3 > vvdd_sleep_mv",
            f"  let vvdd_sleep_mv = vvdd_released{episode} * 1e3",
            "end",
            f"meas tran vvdd_second{episode} find v(xslice.vvdd) at={second_edge:.3f}n",
            f"let vvdd_pct{episode} = vvdd_second{episode} / supply_level * 100",
            f"echo vvdd_e2_pct{episode} = $&vvdd_pct{episode}",
            f"if vvdd_pct{episode} < vvdd_e2_pct",
            f"  let vvdd_e2_pct = vvdd_pct{episode}",
            "end",
            f"let wake_end{episode} = pd_fall{episode} + 25n",
            f"meas tran idd_min{episode} min i(vdd) from=$&pd_fall{episode} to=$&wake_end{episode}",
            f"if -idd_min{episode} * 1e3 > peak_idd_ma",
            f"  let peak_idd_ma = -idd_min{episode} * 1e3",
            "end",
        ]
        # rows 0, 63 and the one written with pd are each read after the wake, each port reading two of them
        row, data = first_read
        plan.cycle(read=row, expect=data, read_b=0, expect_b=1)
        plan.cycle(read=63, expect=1, read_b=row, expect_b=data)
    plan.tail_ns = CHECK_TAIL_NS
    plan.extra_control = control + [
        "echo wake_ns = $&wake_ns", "echo vvdd_sleep_mv = $&vvdd_sleep_mv",
        "echo vvdd_e2_pct = $&vvdd_e2_pct", "echo peak_idd_ma = $&peak_idd_ma",
    ]
    return plan, {63: 1}


def sleep_plan():
    """Reset into sleep with pd high and the clock stopped, every cell storing 0 (the leakiest data)."""
    plan = Plan()
    for _ in range(15):
        plan.cycle(pd=1)
    plan.clock_cycles = 0
    plan.step_ns = 1.0
    start, stop = plan.stop_ns() - 60, plan.stop_ns() - 1
    plan.extra_control = [
        f"meas tran i_vdd avg i(vdd) from={start:.3f}n to={stop:.3f}n",
        f"meas tran i_column avg i(vdd_col) from={start:.3f}n to={stop:.3f}n",
        f"meas tran i_vref avg i(vref_source) from={start:.3f}n to={stop:.3f}n",
        f"meas tran vvdd_asleep find v(xslice.vvdd) at={stop:.3f}n",
        "let shared_ua = -i_vdd * 1e6",
        "let column_ua = -i_column * 1e6",
        "let vref_ua = -i_vref * 1e6",
        "let sleep_ua = shared_ua + 16 * column_ua",
        "let vvdd_asleep_mv = vvdd_asleep * 1e3",
        "echo shared_ua = $&shared_ua", "echo column_ua = $&column_ua", "echo vref_ua = $&vref_ua",
        "echo vvdd_asleep_mv = $&vvdd_asleep_mv", "echo sleep_ua = $&sleep_ua",
    ]
    return plan, {}


def power_plan():
    """A read every cycle on port a, alternating a 0 and a 1 so that rd toggles, then alternating two rows of zeros
    so that every read bitline falls in every read, then on both ports, each reading the other's data, then idle
    cycles, then the clock stopped."""
    plan = Plan()
    for _ in range(WAKE_CYCLES):
        plan.cycle()
    for number in range(9):
        row = number & 1
        plan.cycle(read=row, expect=row)
    last_port_a = len(plan.cycles) - 1
    # the zeros are measured up to the clock rise of their last read, so that the measured clock-low halves
    # hold port a's precharge alone, as the locked row's do, and not port b's first one
    for number in range(10):
        plan.cycle(read=ZERO_ROWS[number & 1], expect=0)
    last_zeros = len(plan.cycles) - 2
    for number in range(5):
        row = number & 1
        plan.cycle(read=row, expect=row, read_b=1 - row, expect_b=1 - row)
    last_read = len(plan.cycles) - 1

    # idle: one cycle to settle, two measured, and the clock rise that closes them
    for _ in range(4):
        plan.cycle()
    plan.clock_cycles = len(plan.cycles)
    for _ in range(2):
        plan.cycle()
    # eight read cycles for the locked row and for the zeros, four (two periods of the data) for the both-port figure
    cycles, both_cycles = 8, 4
    start, stop = plan.edge_ns(last_port_a + 1 - cycles), plan.edge_ns(last_port_a + 1)
    zeros_start, zeros_stop = plan.edge_ns(last_zeros + 1 - cycles), plan.edge_ns(last_zeros + 1)
    both_start, both_stop = plan.edge_ns(last_read + 1 - both_cycles), plan.edge_ns(last_read + 1)
    idle_start, idle_stop = plan.edge_ns(last_read + 2), plan.edge_ns(last_read + 4)
    stopped_start, stopped_stop = plan.edge_ns(plan.clock_cycles), plan.stop_ns() - 1
    plan.extra_control = [
        "* the bit's gated current is read across its estimated 10 ohm rail",
        "let rail_drop = v(xslice.vvdd) - v(xslice.vvdd_bit)",
        f"let period = {PERIOD_NS}e-9",
    ]
    plan.extra_control += read_power_lines("", start, stop, cycles)
    plan.extra_control += read_power_lines("zeros", zeros_start, zeros_stop, cycles)
    plan.extra_control += read_power_lines("both", both_start, both_stop, both_cycles)
    plan.extra_control += [
        f"meas tran q_idle_vdd integ i(vdd) from={idle_start:.3f}n to={idle_stop:.3f}n",
        f"meas tran q_idle_column integ i(vdd_col) from={idle_start:.3f}n to={idle_stop:.3f}n",
        f"meas tran flux_idle_bit integ rail_drop from={idle_start:.3f}n to={idle_stop:.3f}n",
        "let idle_slice = -(q_idle_vdd + q_idle_column)",
        "let idle_bit = -q_idle_column + flux_idle_bit / 10",
        f"let idle_power_uw = (idle_slice + 15 * idle_bit) * supply_level / ({idle_stop - idle_start:.3f}e-9) * 1e6",
        f"meas tran i_stopped_vdd avg i(vdd) from={stopped_start:.3f}n to={stopped_stop:.3f}n",
        f"meas tran i_stopped_column avg i(vdd_col) from={stopped_start:.3f}n to={stopped_stop:.3f}n",
        f"meas tran drop_stopped avg rail_drop from={stopped_start:.3f}n to={stopped_stop:.3f}n",
        "let stopped_clock_ua = (-(i_stopped_vdd + i_stopped_column) + 15 * (-i_stopped_column + drop_stopped / 10)) * 1e6",
        "echo idle_power_uw = $&idle_power_uw", "echo stopped_clock_ua = $&stopped_clock_ua",
    ]
    return plan, {1: 1}


def read_power_lines(name, start_ns, stop_ns, cycles):
    """Power over whole read cycles: the slice's own supplies, and the critical bit's column and gated current once
    more for each of the 15 bits that are not built."""
    first, last = (f"{name}_", f"_{name}") if name else ("", "")
    window = f"from={start_ns:.3f}n to={stop_ns:.3f}n"
    scale = f"supply_level / ({cycles} * period) * 1e3"
    return [
        f"meas tran q_{first}vdd integ i(vdd) {window}",
        f"meas tran q_{first}column integ i(vdd_col) {window}",
        f"meas tran flux_{first}bit integ rail_drop {window}",
        f"let {first}slice_mw = -(q_{first}vdd + q_{first}column) * {scale}",
        f"let {first}bit_mw = (-q_{first}column + flux_{first}bit / 10) * {scale}",
        f"let power{last}_mw = {first}slice_mw + 15 * {first}bit_mw",
        f"echo {first}slice_mw = $&{first}slice_mw", f"echo {first}bit_mw = $&{first}bit_mw",
        f"echo power{last}_mw = $&power{last}_mw",
    ]


def model_read_plan():
    """Reads of the far rows after wake, a 1 in row 62 and then a 0 in row 63, so that rd moves both ways."""
    plan = Plan()
    for _ in range(WAKE_CYCLES):
        plan.cycle()
    for row in (62, 63):
        expect = 1 if row == 62 else 0
        plan.cycle(read=row, expect=expect)
    plan.tail_ns = CHECK_TAIL_NS
    return plan, {62: 1}


def macro_plan():
    """Power-up with RST_N low, reset release and wake, three writes, and the reads on both ports.

    Both ports read beside the third write, then each reads the word that the other read before, and last
    both read one row.
    """
    plan = Plan(bits=BITS, start_ns=MACRO_START_NS)
    plan.reset_release_ns = 2.0
    for _ in range(4):
        plan.cycle()
    rows = list(MACRO_WORDS)
    for row in rows[:2]:
        plan.cycle(write=(row, MACRO_WORDS[row]))
    plan.cycle(write=(MACRO_AGGRESSOR_ROW, MACRO_WORDS[MACRO_AGGRESSOR_ROW]), read=rows[0], expect=MACRO_WORDS[rows[0]],
               read_b=rows[1], expect_b=MACRO_WORDS[rows[1]])
    for row, row_b in zip(rows[1:] + rows[:1], rows[2:] + rows[:1] * 2):
        plan.cycle(read=row, expect=MACRO_WORDS[row], read_b=row_b, expect_b=MACRO_WORDS[row_b])
    plan.cycle()
    return plan


def macro_check_lines(plan):
    """Strobes every rd and rd_b pin as check_lines strobes the slice's, and gathers the bits into words."""
    release = plan.start_ns + plan.reset_release_ns + EDGE_NS / 2
    control = [
        f"meas tran supply_level find v(vdd) at={plan.start_ns:.3f}n",
        "let half = supply_level/2",
        f"meas tran ready_rise when v(ready)=$&half rise=1 from={release:.3f}n",
        f"let ready_ns = (ready_rise - {release:.3f}e-9) * 1e9",
    ]
    figures = []
    for checks, port in ((plan.checks, ""), (plan.checks_b, "_b")):
        port_control, port_figures = macro_port_check_lines(plan, checks, port)
        control += port_control
        figures += port_figures
    return control + figures + ["echo ready_ns = $&ready_ns"]


def macro_port_check_lines(plan, checks, port):
    bits_wrong, access_ns, access_count = f"macro_bits_wrong{port}", f"macro_access_ns{port}", f"access_count{port}"
    control = [f"let {bits_wrong} = 0", f"let {access_ns} = 0", f"let {access_count} = 0"]
    figures = []
    labels = set()
    for number, (kind, index, row, expect) in enumerate(checks):
        edge = plan.edge_ns(index)
        label = f"row{row}" if f"row{row}" not in labels else f"row{row}_again"
        labels.add(label)
        word = f"word_read{port}_{label}"
        control += [
            f"let {word} = 0",
            f"meas tran clock{port}{number} when v(clk)=$&half rise=1 from={edge - 1:.3f}n",
        ]
        for bit in range(plan.bits):
            name = f"{port}{number}_{bit}"
            node = f"v(rd{port}{bit})"
            low = "<" if (expect >> bit) & 1 else ">"
            control += [
                f"meas tran rd_before{name} find {node} at={edge:.3f}n",
                f"meas tran rd_early{name} find {node} at={edge + STROBE_NS:.3f}n",
                f"meas tran rd_late{name} find {node} at={edge + LATE_STROBE_NS:.3f}n",
                f"if rd_early{name} > half",
                f"  let {word} = {word} + {1 << bit}",
                "end",
                f"if rd_early{name} {low} half | rd_late{name} {low} half",
                f"  let {bits_wrong} = {bits_wrong} + 1",
                "else",
                f"  if rd_before{name} {low} half",
                f"    meas tran rd_valid{name} when {node}=$&half cross=1 from={edge:.3f}n",
                f"    let access{name} = (rd_valid{name} - clock{port}{number}) * 1e9",
                f"    let {access_count} = {access_count} + 1",
                f"    if access{name} > {access_ns}",
                f"      let {access_ns} = access{name}",
                "    end",
                "  end",
                "end",
            ]
        figures += [f"echo word_written{port}_{label} = {expect}", f"echo {word} = $&{word}"]
    control += [
        f"if {access_count} = 0",
        "  let measure_failures = measure_failures + 1",
        "end",
    ]
    figures += [f"echo {bits_wrong} = $&{bits_wrong}", f"echo {access_ns} = $&{access_ns}"]
    return control, figures


def write_macro_bench(plan, out):
    ramp = f"pwl(0 0 {POWER_RAMP_NS:.3f}n {{vdd}})"
    text = ["* stimulus of the macro bench",
            "* typed out by scripts/type_stimulus.py; edit the script, not this file", "",
            "* power-up from 0 V with RST_N held low, and no initial state in the array",
            f"vdd vdd 0 {ramp}",
            f"vref_source vref_source 0 pwl(0 0 {POWER_RAMP_NS:.3f}n {{vdd-0.13}})", ""]
    text += pwl_lines(plan) + [""]
    text += [f".tran {plan.step_ns * 1e3:.0f}p {plan.stop_ns():.3f}n", "", ".control", "set num_threads=1", "run"]
    text += guarded(macro_check_lines(plan)) + [".endc"]
    (out / "macro_stimulus.spice").write_text("\n".join(text) + "\n")


def guarded(control):
    """Every measure starts from a sentinel, so one that finds nothing is counted instead of keeping an old value.

    Figures are echoed at the end, and only when no measure failed.
    """
    body = ["let measure_failures = 0"]
    figures = []
    for line in control:
        stripped = line.strip()
        indent = line[: len(line) - len(stripped)]
        if stripped.startswith("echo "):
            figures.append(stripped)
        elif stripped.startswith("meas tran "):
            result = stripped.split()[2]
            body += [
                f"{indent}let {result} = {SENTINEL}",
                line,
                f"{indent}if {result} = {SENTINEL}",
                f"{indent}  let measure_failures = measure_failures + 1",
                f"{indent}end",
            ]
        else:
            body.append(line)
    body += ["echo measure_failures = $&measure_failures", "if measure_failures = 0"]
    for line in figures:
        timed = re.match(r"echo access_ns(_b)? ", line)
        if timed:
            # with every read wrong no access was timed, and the wrong bits still print
            body += [f"  if access_count{timed.group(1) or ''} > 0", f"    {line}", "  end"]
        else:
            body.append(f"  {line}")
    body.append("end")
    return body


def write_bench(name, plan, data, out):
    control = check_lines(plan)
    text = [f"* stimulus of the {name} bench",
            "* typed out by scripts/type_stimulus.py; edit the script, not this file", ""]
    text += pwl_lines(plan) + [""] + initial_states(data) + [""] + [""]
    text += [f".tran {plan.step_ns * 1e3:.0f}p {plan.stop_ns():.3f}n", "", ".control", "set num_threads=1", "run"]
    text += guarded(control + plan.extra_control) + [".endc"]
    (out / f"{name}_stimulus.spice").write_text("\n".join(text) + "\n")


class RestartError(Exception):
    pass


def final_voltages(path):
    """Node voltages at the last point of an ngspice raw file, ascii or binary, in the file's order.

    Internal nodes of the compact models (names with #) are left out, since .ic cannot reach them.
    """
    data = pathlib.Path(path).read_bytes()
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        start = data.find(marker)
        if start >= 0:
            break
    else:
        raise RestartError(f"{path} holds no values")
    header = data[:start].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RestartError(f"{path} has no variable or point count") from None
    if fields.get("Flags", "").strip() != "real" or points < 1:
        raise RestartError(f"{path} is not a real waveform with points")
    names = [line.split() for line in header[header.index("Variables:") + 1:]] if "Variables:" in header else []
    if len(names) != count:
        raise RestartError(f"{path} lists {len(names)} variables, not {count}")

    body = data[start + len(marker):]
    if binary:
        if len(body) < points * count * 8:
            raise RestartError(f"{path} is cut short")
        values = struct.unpack_from(f"<{count}d", body, (points - 1) * count * 8)
    else:
        words = body.split()
        if len(words) < points * (count + 1):
            raise RestartError(f"{path} is cut short")
        values = [float(word) for word in words[(points - 1) * (count + 1) + 1:points * (count + 1)]]

    voltages = []
    for (_, name, kind, *_), value in zip(names, values):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in node.group(1):
            voltages.append((node.group(1), value))
    if not voltages:
        raise RestartError(f"{path} holds no node voltage")
    return voltages


def source_only_nodes(lines):
    """Nodes that no element but a source touches, such as the output of a behavioural probe.

    KLU has no diagonal element for such a node, and an .ic on it stops the run.
    """
    sourced, touched = set(), set()
    target = None
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            target = None
        elif words[0][0] == "+":
            if target is not None:
                target.update(line.strip()[1:].split())
        elif words[0][0].lower() in "vibefgh":
            sourced.update(words[1:3])
            target = None
        else:
            touched.update(words[1:])
            target = touched
    return sourced - touched


def write_restart(raw, circuit, celsius, deck):
    """The expanded circuit with .temp and an .ic for every node at the last point of a saved run."""
    lines = [line for line in pathlib.Path(circuit).read_text().splitlines() if line.strip().lower() != ".end"]
    if not any(line.lower().startswith(".tran") for line in lines):
        raise RestartError(f"{circuit} has no .tran line")
    skipped = source_only_nodes(lines)
    states = [f".ic v({node})={value:.15e}" for node, value in final_voltages(raw) if node not in skipped]
    # the expanded listing of ngspice drops .temp
    text = lines + [f".temp {celsius:.6g}"] + states + [".end"]
    pathlib.Path(deck).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches", help="folder to write into")
    restart = parser.add_argument_group("restarted runs", "an offset bench's circuit started from a saved state")
    restart.add_argument("--restart", metavar="RAW", help="raw file whose last point is the state")
    restart.add_argument("--circuit", help="expanded circuit, from listing runnable")
    restart.add_argument("--celsius", type=float, help="temperature of the saved run")
    restart.add_argument("--deck", help="deck to write")
    args = parser.parse_args()
    if args.restart:
        if None in (args.circuit, args.celsius, args.deck):
            parser.error("--restart needs --circuit, --celsius and --deck")
        try:
            write_restart(args.restart, args.circuit, args.celsius, args.deck)
        except (RestartError, OSError) as error:
            print(f"type_stimulus: {error}", file=sys.stderr)
            sys.exit(1)
        return
    out = pathlib.Path(args.out)
    for name, make in (("function", function_plan), ("wake", wake_plan), ("sleep", sleep_plan), ("power", power_plan),
                       ("model_read", model_read_plan)):
        plan, data = make()
        write_bench(name, plan, data, out)
    write_macro_bench(macro_plan(), out)


if __name__ == "__main__":
    main()
