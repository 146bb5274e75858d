#!/usr/bin/env python3
"""Print the first-cut sizes of the cell, the wordline driver and the write driver from the sizing tables."""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# loads from the loads testbench at tt, schematic with estimated wire loads
RBL_FF = 62.0
WBL_FF = 50.0
WORDLINE_FF = 22.0

# targets
READ_SWING_V = 0.43
READ_TIME_NS = {"tt_1p20V_27C": 0.4, "ss_1p08V_m40C": 0.5}
WRITE_RATIO = 2.0
PULL_UP_UM = 0.15
WORDLINE_RISE_NS = 0.2
BITLINE_FALL_NS = 0.15
GRID_UM = 0.05

# The auto-zero loop rings and settles late when the switch's pole (g_sw / C_inl) falls below
# the inverter's unity-gain frequency (gm / C_out). In the settling runs at ss 1.08 V -40 C the
# sizings with g_sw at the trip point of 0.22 gm and above met 1 mV in half a period, those at
# 0.19 gm and below missed it, so the first cut takes a quarter.
SWITCH_TO_GM = 0.25
# The kit's halo implant lowers vt as the gate grows longer, so at mid-rail at ss cold a 0.5 um
# gate conducts about ten times as much as a 0.13 um one of the same width (sizing/autozero.sp).
SWITCH_LENGTH_UM = 0.5
# clock fall to the sample instant at ss 1.08 V -40 C, from the settling bench
PRECHARGE_WINDOW_NS = 4.6

# sense slice against its drawn wiring: each coupling capacitor several times the node that it drives,
# and net4 on the rbl gate settled three time constants before amp at ss cold
COUPLING_RATIO = 3.0
CMIM_FF_UM2 = 1.5
GATE_FF_UM = 1.8
JUNCTION_FF_UM = 0.5
RBL_GATE_TIME_CONSTANTS = 3.0
# rbl gate on to amp at ss 1.08 V -40 C, from the phase generator's instants in the settling run
RBL_WINDOW_NS = 0.94
SLICE = ROOT / "cells" / "sense_slice.spice"
WIRING = ROOT / "cells" / "sense_slice_wiring.spice"

# the column testbench at ss cold gave 0.42 of the table current for a 0.5 um stack, because rwl
# still ramps during the first 0.2 ns and the upper device loses gate drive to the stack node
STACK_DERATE = 0.42


def read_table(path: pathlib.Path) -> dict[str, list[float]]:
    if not path.is_file():
        raise SystemExit(f"missing table {path}; run sizing/tables.py first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SystemExit(f"{path} holds no rows")
    names = lines[0]
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SystemExit(f"{path}:{number}: {len(fields)} fields against {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def at(columns: dict[str, list[float]], scale: str, name: str, x: float) -> float:
    """Linear interpolation of column name against column scale."""
    xs, ys = columns[scale], columns[name]
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise SystemExit(f"{scale} = {x} lies outside the table")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


def loop_figures(path: pathlib.Path) -> dict[str, float]:
    if not path.is_file():
        raise SystemExit(f"missing {path}; run sizing/tables.py first")
    figures = {}
    for name in ("autozero_trip_v", "autozero_gm_us", "autozero_go_us", "rbl_gate_us_um"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE)
        if match is None:
            raise SystemExit(f"{path} has no {name}")
        figures[name] = float(match.group(1))
    return figures


def slice_sizes() -> tuple[dict[str, float], dict[str, float]]:
    """Widths and lengths of the slice's devices, in um (a capacitor's l is its other side)."""
    widths, lengths = {}, {}
    for line in SLICE.read_text().splitlines():
        match = re.match(r"(x\w+)\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", line)
        if match:
            widths[match.group(1)] = float(match.group(2))
            lengths[match.group(1)] = float(match.group(3))
    return widths, lengths


def gate_ff(sizes: dict[str, float], lengths: dict[str, float], names: tuple) -> float:
    # GATE_FF_UM holds at the minimum length; a longer gate adds its channel area
    return sum(GATE_FF_UM * sizes[name] * lengths[name] / 0.13 for name in names)


# each coupling capacitor's node: its wiring, the inverter gates, the switch and dummy junctions
SENSE_NODES = {
    "xc1": ("inl", ("xinv1n", "xinv1p"), ("xaz1n", "xaz1p", "xls1n", "xls1p"), ("xaz1dn", "xaz1dp")),
    "xc2": ("inr", ("xinv2n", "xinv2p"), ("xaz2n", "xaz2p", "xls2n", "xls2p"), ("xaz2dn", "xaz2dp")),
}


def node_ff(capacitor: str, sizes: dict[str, float], lengths: dict[str, float], wiring: dict[str, float]) -> float:
    """Capacitance of the node that a coupling capacitor drives, without the capacitor."""
    node, gates, switches, dummies = SENSE_NODES[capacitor]
    return (wiring[node] + gate_ff(sizes, lengths, gates)
            + JUNCTION_FF_UM * (sum(sizes[d] for d in switches) + 2 * sum(sizes[d] for d in dummies)))


def drawn_wiring() -> dict[str, float]:
    match = re.search(r"^\* wiring in fF: (.*)$", WIRING.read_text(), re.MULTILINE)
    if match is None:
        raise SystemExit(f"{WIRING} gives no wiring totals")
    return {node: float(value) for node, value in (item.split() for item in match.group(1).split(", "))}


def up(width_um: float) -> float:
    return math.ceil(width_um / GRID_UM - 1e-9) * GRID_UM


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="?", default=str(ROOT / "build" / "sizing"))
    args = parser.parse_args()
    tables = pathlib.Path(args.tables)

    corners = {}
    for corner in ("tt_1p20V_27C", "ss_1p08V_m40C", "sf_1p08V_m40C"):
        corners[corner] = {
            "nmos": read_table(tables / corner / "gmid_nmos.txt"),
            "pmos": read_table(tables / corner / "gmid_pmos.txt"),
            "inverter": read_table(tables / corner / "inverter.txt"),
            "switch": read_table(tables / corner / "autozero_switch.txt"),
            "loop": loop_figures(tables / corner / "autozero_loop.log"),
            "vdd": float(corner.split("_")[1].replace("p", ".").rstrip("V")),
        }

    # read stack, two series devices taken as one of twice the length
    widths = []
    for corner, time_ns in READ_TIME_NS.items():
        table, vdd = corners[corner]["nmos"], corners[corner]["vdd"]
        current_ua = RBL_FF * READ_SWING_V / time_ns
        per_um = STACK_DERATE * at(table, "vgs", "idw_l260n", vdd)
        widths.append(current_ua / per_um)
        print(f"{corner}: read needs {current_ua:.0f} uA, the stack gives {per_um:.0f} uA/um after derating")
    print(f"read stack w = {up(max(widths)):.2f} um: {READ_SWING_V * 1000:.0f} mV on {RBL_FF:.0f} fF in time")

    # write access against the pull-up, strong pmos and weak nmos
    sf = corners["sf_1p08V_m40C"]
    access_per_um = at(sf["nmos"], "vgs", "idw_l130n", sf["vdd"])
    pull_up_per_um = at(sf["pmos"], "vsg", "idw_l130n", sf["vdd"])
    access = WRITE_RATIO * PULL_UP_UM * pull_up_per_um / access_per_um
    print(f"write access w = {up(access):.2f} um: {WRITE_RATIO:g}x the {PULL_UP_UM} um pull-up current at sf cold")

    # wordline driver pmos for the far-end rise at ss cold
    ss = corners["ss_1p08V_m40C"]
    current_ua = WORDLINE_FF * 0.9 * ss["vdd"] / WORDLINE_RISE_NS
    driver = current_ua / at(ss["pmos"], "vsg", "idw_l130n", ss["vdd"])
    print(f"wordline driver pmos w = {up(driver):.2f} um: {WORDLINE_FF:.0f} fF to 90% in {WORDLINE_RISE_NS} ns at ss cold")

    # write driver nmos for the bitline fall at sf cold
    current_ua = WBL_FF * 0.5 * sf["vdd"] / BITLINE_FALL_NS
    pull_down = current_ua / access_per_um
    print(f"write driver nmos w = {up(pull_down):.2f} um: {WBL_FF:.0f} fF to half supply in {BITLINE_FALL_NS} ns at sf cold")

    # auto-zero switch at the trip point of the latch inverters, cold corners, long and minimum gate
    widths = []
    (sizes, lengths), wiring = slice_sizes(), drawn_wiring()
    for corner in ("ss_1p08V_m40C", "sf_1p08V_m40C"):
        loop = corners[corner]["loop"]
        trip = loop["autozero_trip_v"]
        per_um = at(corners[corner]["switch"], "vcm", "gsw_us_um", trip)
        short = at(corners[corner]["switch"], "vcm", "gsw_short_us_um", trip)
        widths.append(SWITCH_TO_GM * loop["autozero_gm_us"] / per_um)
        print(f"{corner}: trip {trip:.3f} V, inverter gm {loop['autozero_gm_us']:.1f} uS, "
              f"switch {per_um:.2f} uS/um there at l = {SWITCH_LENGTH_UM} um, {short:.2f} uS/um at l = 0.13 um")
    print(f"auto-zero switch w = {up(max(widths)):.2f} um at l = {SWITCH_LENGTH_UM} um: {SWITCH_TO_GM:g} of the "
          f"inverter gm at the cold trip point, drawn {sizes['xaz1n']:.2f} um")

    # settling pole of the inl loop at ss cold: switch conductance over inl with c1
    loop = corners["ss_1p08V_m40C"]["loop"]
    per_um = at(corners["ss_1p08V_m40C"]["switch"], "vcm", "gsw_us_um", loop["autozero_trip_v"])
    inl = node_ff("xc1", sizes, lengths, wiring) + CMIM_FF_UM2 * sizes["xc1"] ** 2
    pole_ns = inl * 1e-15 / (per_um * 1e-6 * sizes["xaz1n"]) * 1e9
    print(f"inl loop at ss cold: {inl:.1f} fF on {per_um * sizes['xaz1n']:.0f} uS, switch pole {pole_ns:.2f} ns "
          f"against a precharge window of {PRECHARGE_WINDOW_NS} ns ({PRECHARGE_WINDOW_NS / pole_ns:.0f} poles)")

    # coupling capacitors against the drawn node, gates and switch junctions of each side
    for capacitor, (node, *_) in SENSE_NODES.items():
        own = node_ff(capacitor, sizes, lengths, wiring)
        needed = COUPLING_RATIO * own
        side = math.sqrt(needed / CMIM_FF_UM2)
        drawn = CMIM_FF_UM2 * sizes[capacitor] ** 2
        print(f"{capacitor} on {node}: node {own:.1f} fF, needs {needed:.1f} fF (side {up(side):.2f} um), "
              f"drawn {drawn:.1f} fF, ratio {drawn / own:.1f}")

    # rbl gate: net4 with c1 in series with inl follows rbl within the window before amp
    inl_own = wiring["inl"] + gate_ff(sizes, lengths, ("xinv1n", "xinv1p"))
    c1 = CMIM_FF_UM2 * sizes["xc1"] ** 2
    net4 = wiring["net4"] + c1 * inl_own / (c1 + inl_own)
    per_um = corners["ss_1p08V_m40C"]["loop"]["rbl_gate_us_um"]
    needed = RBL_GATE_TIME_CONSTANTS * net4 * 1e-15 / (RBL_WINDOW_NS * 1e-9) / (per_um * 1e-6)
    drawn = min(sizes["xrblgn"], sizes["xrblgp"])
    print(f"rbl gate: net4 {net4:.1f} fF, {per_um:.0f} uS/um at vref at ss cold, needs {up(needed):.2f} um "
          f"for {RBL_GATE_TIME_CONSTANTS:g} time constants in {RBL_WINDOW_NS} ns, drawn {drawn:.2f} um")

    # stage delay for the phase budget
    for corner, data in corners.items():
        inverter = data["inverter"]
        rows = [k for k in range(len(inverter["wn_um"]))
                if inverter["wp_wn"][k] == 2 and inverter["fanout"][k] == 4]
        if not rows:
            raise SystemExit(f"{corner}: inverter table has no fanout-of-4 row at wp/wn = 2")
        delays = [(inverter["tphl"][k] + inverter["tplh"][k]) / 2 for k in rows]
        trip = inverter["trip"][rows[0]]
        print(f"{corner}: fanout-of-4 delay {1e12 * sum(delays) / len(delays):.0f} ps, trip point {trip:.3f} V at wp/wn = 2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
