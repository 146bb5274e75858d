import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def search(tmp_path, bench, after_one, after_zero=0.0):
    """Runs a bench's offset search on a stand-in slice whose output flips at known steps."""
    deck = [
        "offset search on a stand-in slice",
        ".param vdd=1.2",
        ".param step=0",
        ".param prior=0.13",
        f".param threshold={{prior > 0 ? {after_one} : {after_zero}}}",
        "vsao sao 0 {step > threshold ? vdd : 0}",
        "vdecide decide 0 0.5n",
        ".tran 0.1n 1n",
        control_block(bench),
        ".end",
    ]
    path = tmp_path / "search.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    # print gives six digits, well inside a cell
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    runs = result.stdout.count("Initial Transient Solution")
    return result.returncode, figures, runs


def bisection_mv(threshold):
    """The answer of nine halvings of 160 mV either side of VREF, or None where that search fails."""
    low, high = -0.16, 0.16
    for _ in range(9):
        middle = (low + high) / 2
        if middle > threshold:
            high = middle
        else:
            low = middle
    if high > 0.1599 or low < -0.1599:
        return None
    return 1000 * (low + high) / 2


# the thresholds sit off the grid, where rounding could tip a trial either way
@pytest.mark.parametrize("after_one, after_zero", [
    (-7.13e-3, -6.77e-3),
    (2.21e-3, 2.83e-3),
    (-27.19e-3, 9.71e-3),
    (22.83e-3, -12.17e-3),
    (28.41e-3, -121.63e-3),
    (-159.1e-3, 158.7e-3),
])
def test_offset_search_matches_the_whole_bisection(tmp_path, after_one, after_zero):
    code, figures, _ = search(tmp_path, "offset.sp", after_one, after_zero)
    assert code == 0
    assert figures["offset_after_1_mv"] == pytest.approx(bisection_mv(after_one), abs=0.01)
    assert figures["offset_after_0_mv"] == pytest.approx(bisection_mv(after_zero), abs=0.01)
    assert figures["offset_mv"] == pytest.approx((bisection_mv(after_one) + bisection_mv(after_zero)) / 2, abs=0.01)


def test_offset_search_at_tt_takes_eight_runs(tmp_path):
    _, _, runs = search(tmp_path, "offset.sp", -7.43e-3, -7.07e-3)
    assert runs == 8


@pytest.mark.parametrize("after_one, after_zero", [(0.1597, 0.0), (0.0, -0.2), (0.3, 0.0)])
def test_offset_outside_the_bracket_stops_the_bench(tmp_path, after_one, after_zero):
    assert bisection_mv(after_one) is None or bisection_mv(after_zero) is None
    code, figures, _ = search(tmp_path, "offset.sp", after_one, after_zero)
    assert code != 0
    assert "offset_mv" not in figures


@pytest.mark.parametrize("offset", [21.53e-3, -3.07e-3, -95.41e-3, 118.2e-3])
def test_plain_search_matches_the_whole_bisection(tmp_path, offset):
    code, figures, _ = search(tmp_path, "offset_plain.sp", offset)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(bisection_mv(offset), abs=0.01)


def test_plain_offset_outside_the_bracket_stops_the_bench(tmp_path):
    code, figures, _ = search(tmp_path, "offset_plain.sp", -0.1598)
    assert code != 0
    assert "offset_mv" not in figures
