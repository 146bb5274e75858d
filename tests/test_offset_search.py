import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def search(tmp_path, bench, after_one, after_zero=0.0, script="scripts/type_stimulus.py"):
    """Runs a bench on a stand-in slice whose output flips at known steps.

    The stand-in holds the rbl level of the history read on a capacitor, so the threshold that a trial
    sees reaches it only through the state that the trial restarts from.
    """
    deck = []
    text = (ROOT / "benches" / bench).read_text().replace("$ROOT/scripts/type_stimulus.py", str(ROOT / script))
    for line in text.splitlines():
        if line.startswith(".include") or line.lower().startswith("x"):
            continue
        if line.startswith("rrbl "):
            deck += [
                ".param vdd=1.2",
                "vwindow window 0 pwl({-shift} 0 {rise1 + 1e-9 - shift} 0 {rise1 + 1.01e-9 - shift} 1"
                " {rise1 + 4e-9 - shift} 1 {rise1 + 4.01e-9 - shift} 0)",
                "shold rbl memory window 0 hold",
                ".model hold sw vt=0.5 ron=1k roff=1e15",
                "cmemory memory 0 1p",
                f"bsao sao 0 v = v(rbl) - {{vref_level}} > (v(memory) > {{vdd - 0.05}} ? {after_one} : {after_zero})"
                " ? {vdd} : 0",
            ]
        deck.append(line)
    path = tmp_path / "search.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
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


def test_offset_search_at_tt_takes_nine_trials_after_two_history_reads(tmp_path):
    # thresholds of a typical sample at tt: six halvings for the first search and three for the second
    _, _, runs = search(tmp_path, "offset.sp", -20.37e-3, -19.13e-3)
    assert runs == 2 + 9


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


@pytest.mark.parametrize("bench", ["offset.sp", "offset_plain.sp"])
def test_a_trial_deck_that_was_not_written_stops_the_bench(tmp_path, bench):
    code, figures, _ = search(tmp_path, bench, 2.21e-3, 2.83e-3, script="scripts/missing.py")
    assert code != 0
    assert "offset_mv" not in figures
