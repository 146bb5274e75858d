import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import type_stimulus as stimulus  # noqa: E402


def run_checks(tmp_path, plan, rd_points, node="rd"):
    """Runs the typed-out read checks on a clock and an rd waveform with a known answer."""
    supply = 1.2
    clock = [line for line in stimulus.pwl_lines(plan) if line.startswith("vclk_source")]
    rd = " ".join(f"{time}n {level * supply}" for time, level in rd_points)
    control = stimulus.check_lines(plan)
    deck = [
        "read checks on known waveforms",
        f".param vdd={supply}",
        *clock,
        "rclk clk_source clk 200",
        "cclk clk 0 5f",
        f"vdd vdd 0 {supply}",
        f"vrd {node} 0 pwl({rd})",
        f".tran 20p {plan.stop_ns():.3f}n",
        ".control",
        "set num_threads=1",
        "run",
        *stimulus.guarded(control),
        ".endc",
        ".end",
    ]
    path = tmp_path / "checks.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items() if value not in ("",)}


def two_reads(port=""):
    plan = stimulus.Plan()
    plan.cycle()
    plan.cycle(**{f"read{port}": 0, f"expect{port}": 1})
    plan.cycle(**{f"read{port}": 1, f"expect{port}": 0})
    plan.cycle()
    return plan


def edges(plan, first_delay, second_delay, edge=0.05):
    rise = plan.edge_ns(1) + first_delay
    fall = plan.edge_ns(2) + second_delay
    return [(0, 0), (rise - edge, 0), (rise + edge, 1), (fall - edge, 1), (fall + edge, 0)]


def test_known_access_and_no_wrong_bits(tmp_path):
    plan = two_reads()
    figures = run_checks(tmp_path, plan, edges(plan, 2.0, 3.0))
    assert figures["measure_failures"] == 0
    assert figures["bits_read"] == 2
    assert figures["bits_wrong"] == 0
    assert figures["access_count"] == 2
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.05)


def test_worst_access_in_either_order(tmp_path):
    plan = two_reads()
    figures = run_checks(tmp_path, plan, edges(plan, 3.0, 2.0))
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.05)


def test_late_data_is_a_wrong_bit(tmp_path):
    plan = two_reads()
    figures = run_checks(tmp_path, plan, edges(plan, 4.5, 2.0))
    assert figures["bits_wrong"] == 1


def test_data_that_never_arrives_is_a_wrong_bit(tmp_path):
    plan = two_reads()
    rise = plan.edge_ns(1) + 2.0
    figures = run_checks(tmp_path, plan, [(0, 0), (rise, 0), (rise + 0.1, 1)])
    assert figures["bits_wrong"] == 1
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.05)


def test_rd_stuck_low_gives_wrong_bits_and_no_access(tmp_path):
    plan = two_reads()
    figures = run_checks(tmp_path, plan, [(0, 0)])
    assert figures["measure_failures"] == 0
    assert figures["bits_wrong"] == 1
    assert figures["access_count"] == 0
    assert "access_ns" not in figures


def test_rd_moving_in_a_hold_cycle_is_counted(tmp_path):
    plan = stimulus.Plan()
    plan.cycle()
    plan.cycle(read=0, expect=1)
    plan.cycle(hold=1)
    plan.cycle()
    drop = plan.edge_ns(2) + 2.0
    figures = run_checks(tmp_path, plan, [(0, 0), (plan.edge_ns(1) + 2.0, 0), (plan.edge_ns(1) + 2.1, 1),
                                          (drop, 1), (drop + 0.1, 0)])
    assert figures["hold_wrong"] == 1
    assert figures["bits_wrong"] == 1


def test_absent_rd_gives_no_figures(tmp_path):
    plan = two_reads()
    figures = run_checks(tmp_path, plan, edges(plan, 2.0, 3.0), node="rd_elsewhere")
    assert figures["measure_failures"] > 0
    assert "bits_wrong" not in figures
    assert "access_ns" not in figures


def cycle_fields(levels):
    read = sum(levels[f"ra{k}"] << k for k in range(6)) if levels["re"] else None
    written = (sum(levels[f"wa{k}"] << k for k in range(6)), levels["wd"]) if levels["we"] else None
    return read, written


def test_function_plan_reads_every_row_of_both_patterns_beside_a_write():
    plan, initial = stimulus.function_plan()
    stored = {row: initial.get(row, 0) for row in range(stimulus.ROWS)}
    read_back = set()
    for kind, index, row, expect in plan.checks:
        if kind != "read":
            continue
        read, written = cycle_fields(plan.cycles[index])
        assert read == row
        assert written is not None and written[0] != row
        assert written[1] == 1 - expect
    for index, levels in enumerate(plan.cycles):
        read, written = cycle_fields(levels)
        checks = [check for check in plan.checks if check[1] == index and check[0] == "read"]
        if read is not None:
            assert checks and checks[0][3] == stored[read]
            read_back.add((read, stored[read]))
        if written is not None:
            row, data = written
            if row in stimulus.READ_ROWS:
                assert data != stored[row]
            stored[row] = data
    expected = {(row, stimulus.checkerboard_bit(row, inverse)) for row in stimulus.READ_ROWS for inverse in (False, True)}
    assert read_back == expected


def test_function_plan_holds_rd_through_two_writes_of_row_40():
    plan, _ = stimulus.function_plan()
    holds = [check for check in plan.checks if check[0] == "hold"]
    assert [check[1] for check in holds] == [len(plan.cycles) - 2, len(plan.cycles) - 1]
    last_read = max(check for check in plan.checks if check[0] == "read")
    assert last_read[1] == len(plan.cycles) - 3
    for _, index, _, expect in holds:
        read, written = cycle_fields(plan.cycles[index])
        assert read is None and written[0] == stimulus.AGGRESSOR_ROW
        assert expect == last_read[3]
    assert {cycle_fields(plan.cycles[index])[1][1] for _, index, _, _ in holds} == {0, 1}


def test_first_access_follows_ready():
    """Reset lets go before the first edge and READY rises at the second, so no plan accesses before cycle 2."""
    for make in (stimulus.function_plan, stimulus.wake_plan, stimulus.power_plan, stimulus.model_read_plan):
        plan, _ = make()
        first = next(index for index, levels in enumerate(plan.cycles) if levels["re"] or levels["re_b"] or levels["we"])
        assert first >= stimulus.WAKE_CYCLES == 2


def test_checked_plans_stop_between_the_last_strobe_and_the_next_rise():
    for make in (stimulus.function_plan, stimulus.wake_plan, stimulus.model_read_plan):
        plan, _ = make()
        last_strobe = plan.edge_ns(max(check[1] for check in plan.checks)) + stimulus.LATE_STROBE_NS
        assert last_strobe < plan.stop_ns() < plan.edge_ns(len(plan.cycles)) - stimulus.EDGE_NS / 2


def test_port_b_checks_strobe_rd_b_alone(tmp_path):
    plan = two_reads("_b")
    figures = run_checks(tmp_path, plan, edges(plan, 2.5, 3.5), node="rd_b")
    assert figures["measure_failures"] == 0
    assert figures["bits_wrong_b"] == 0
    assert figures["access_ns_b"] == pytest.approx(3.5, abs=0.05)
    assert "bits_wrong" not in figures


def test_port_b_late_data_is_a_wrong_bit_of_port_b(tmp_path):
    plan = two_reads("_b")
    figures = run_checks(tmp_path, plan, edges(plan, 2.0, 4.5), node="rd_b")
    assert figures["bits_wrong_b"] == 1


def port_b_read(levels):
    return sum(levels[f"ra_b{k}"] << k for k in range(6)) if levels["re_b"] else None


def test_function_plan_port_b_reads_the_stored_data_in_every_case():
    plan, initial = stimulus.function_plan()
    stored = {row: initial.get(row, 0) for row in range(stimulus.ROWS)}
    checks = {index: (row, expect) for _, index, row, expect in plan.checks_b}
    port_a = {index: (row, expect) for kind, index, row, expect in plan.checks if kind == "read"}
    opposite_neighbours = same_row = beside_falling_wblb = alone = 0
    for index, levels in enumerate(plan.cycles):
        read, written = cycle_fields(levels)
        read_b = port_b_read(levels)
        if read_b is not None:
            assert checks[index] == (read_b, stored[read_b])
            if written is not None:
                assert written[0] != read_b
                beside_falling_wblb += written[1] == 1 and stored[read_b] == 1
            if read is None:
                alone += 1
            elif read == read_b:
                same_row += 1
            elif abs(read - read_b) == 1 and stored[read] != stored[read_b] and written is not None:
                opposite_neighbours += 1
        if written is not None:
            stored[written[0]] = written[1]
    assert len(checks) == len([levels for levels in plan.cycles if levels["re_b"]])
    assert opposite_neighbours >= 6 and same_row >= 1 and alone >= 2 and beside_falling_wblb >= 4
    assert {expect for _, expect in checks.values()} == {0, 1}
    assert set(port_a) & set(checks)
