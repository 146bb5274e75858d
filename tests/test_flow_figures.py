import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
SLOW = CASES / "timing_slow.rpt"
FAST = CASES / "timing_fast.rpt"
ROUTE = CASES / "route.log"


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def with_slacks(tmp_path, source, setup, hold):
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return written(tmp_path, source.name, "\n".join(lines) + "\n")


# known answers

def test_known_reports_give_known_figures():
    result = flow_figures.figures([SLOW, FAST], ROUTE, ["slow", "fast"])
    assert result == {"setup_slack_ns": 0.5041, "hold_slack_ns": 0.1438, "route_violations": 3}


def test_each_report_names_its_corner_and_slacks():
    assert flow_figures.corner_slacks(SLOW.read_text()) == ("slow", 0.5041, 0.4259)
    assert flow_figures.corner_slacks(FAST.read_text()) == ("fast", 1.5949, 0.1438)


def test_last_iteration_of_the_router_counts():
    assert flow_figures.route_violations(ROUTE.read_text()) == 3


def test_negative_slack_keeps_its_sign(tmp_path):
    slow = with_slacks(tmp_path, SLOW, "-0.2500", "0.4259")
    result = flow_figures.figures([slow, FAST], ROUTE, ["slow", "fast"])
    assert result["setup_slack_ns"] == -0.25


# worst of two corners

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_picked_in_either_order(tmp_path, order):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    slow = with_slacks(first, SLOW, "0.9000", "0.2000")
    fast = with_slacks(second, FAST, "1.8000", "0.3000")
    reports = [[slow, fast][index] for index in order]
    assert flow_figures.figures(reports, ROUTE, ["slow", "fast"])["setup_slack_ns"] == 0.9
    assert flow_figures.figures(reports, ROUTE, ["slow", "fast"])["hold_slack_ns"] == 0.2

    slow = with_slacks(first, SLOW, "1.8000", "0.3000")
    fast = with_slacks(second, FAST, "0.9000", "0.2000")
    reports = [[slow, fast][index] for index in order]
    assert flow_figures.figures(reports, ROUTE, ["slow", "fast"])["setup_slack_ns"] == 0.9
    assert flow_figures.figures(reports, ROUTE, ["slow", "fast"])["hold_slack_ns"] == 0.2


# missing or garbled input

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures([SLOW, tmp_path / "timing_fast.rpt"], ROUTE, ["slow", "fast"])


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures([SLOW, FAST], tmp_path / "5_2_route.log", ["slow", "fast"])


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.corner_slacks((CASES / "timing_garbled.rpt").read_text())


@pytest.mark.parametrize("prefix", ["worst slack min", "worst slack max", "corner"])
def test_missing_line_fails(prefix):
    text = "\n".join(line for line in SLOW.read_text().splitlines() if not line.startswith(prefix))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.corner_slacks(text)


def test_untimed_corner_fails(tmp_path):
    slow = with_slacks(tmp_path, SLOW, "INF", "0.4259")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures([slow, FAST], ROUTE, ["slow", "fast"])


def test_doubled_slack_line_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.corner_slacks(SLOW.read_text() + "worst slack max 0.1000\n")


def test_missing_or_doubled_corner_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures([SLOW], ROUTE, ["slow", "fast"])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures([SLOW, SLOW], ROUTE, ["slow", "fast"])


def test_unfinished_route_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations((CASES / "route_unfinished.log").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# command line

def test_main_prints_three_figures(capsys):
    assert flow_figures.main(["--route", str(ROUTE), str(FAST), str(SLOW)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.5041", "hold_slack_ns = 0.1438", "route_violations = 3"]


def test_main_fails_on_garbled_report(capsys):
    assert flow_figures.main(["--route", str(ROUTE), str(FAST), str(CASES / "timing_garbled.rpt")]) == 1
    assert capsys.readouterr().out == ""
