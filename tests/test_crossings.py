import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
LIMITS = crossings.limits_of(crossings.read_toml(ROOT / crossings.LIMITS))


def collected(*pairs):
    return [crossings.collect(CASES / bench / corner, bench, corner) for bench, corner in pairs]


def known_tables():
    runs = collected(
        ("function", "ff_1p32V_85C"), ("function", "ss_1p08V_m40C"), ("wake", "ss_1p08V_m40C"),
        ("sleep", "ff_1p32V_85C"), ("settling", "ss_1p08V_m40C"), ("settling", "fs_1p32V_85C"),
    )
    return runs, *crossings.tabulate(runs, LIMITS)


def values(row):
    return {figure: cell.value for figure, cell in row.items()}


def missed(row):
    return {figure for figure, cell in row.items() if cell.missed}


# limits of the specification

def test_limits_come_from_the_binding_rows():
    assert LIMITS[("function", "access_ns")].most == 4.0
    assert LIMITS[("wake", "access_ns")].most == 4.0
    assert LIMITS[("wake", "wake_ns")].most == 30
    assert LIMITS[("function", "bits_wrong")].most == 0
    assert LIMITS[("wake", "bits_wrong")].most == 0
    assert LIMITS[("sleep", "sleep_ua")].most == 25
    assert (LIMITS[("settling", "inr_settle_0_mv")].least, LIMITS[("settling", "inr_settle_0_mv")].most) == (-1.0, 1.0)
    assert ("settling", "reads_wrong") not in LIMITS


# known answers

def test_figures_land_in_their_own_columns():
    runs, tables, _ = known_tables()
    assert not [run.failure for run in runs if run.failure]
    assert values(tables["function"]["ss_1p08V_m40C"]) == {"bits_wrong": 0.0, "access_ns": 4.37}
    assert values(tables["function"]["ff_1p32V_85C"]) == {"bits_wrong": 0.0, "access_ns": 1.41}
    assert values(tables["wake"]["ss_1p08V_m40C"]) == {"wake_ns": 19.95, "access_ns": 2.81, "bits_wrong": 1.0}
    assert values(tables["sleep"]["ff_1p32V_85C"]) == {"sleep_ua": 4.74}
    assert values(tables["settling"]["ss_1p08V_m40C"]) == {
        "inl_settle_1_mv": -14.12, "inr_settle_1_mv": 28.79, "inl_settle_0_mv": 21.83, "inr_settle_0_mv": -13.81, "reads_wrong": 0.0}


def test_misses_are_marked_where_a_limit_is_broken():
    _, tables, _ = known_tables()
    assert missed(tables["function"]["ss_1p08V_m40C"]) == {"access_ns"}
    assert missed(tables["function"]["ff_1p32V_85C"]) == set()
    assert missed(tables["wake"]["ss_1p08V_m40C"]) == {"bits_wrong"}
    assert missed(tables["sleep"]["ff_1p32V_85C"]) == set()
    assert missed(tables["settling"]["ss_1p08V_m40C"]) == {"inl_settle_1_mv", "inr_settle_1_mv", "inl_settle_0_mv", "inr_settle_0_mv"}
    assert missed(tables["settling"]["fs_1p32V_85C"]) == set()
    assert crossings.status(tables) == 1


def test_worst_access_names_its_bench_and_corner():
    _, _, worst = known_tables()
    assert worst == (4.37, "function", "ss_1p08V_m40C")


def test_cpu_time_is_read_from_each_run():
    runs, _, _ = known_tables()
    assert [run.cpu_s for run in runs] == [400.0, 440.0, 330.0, 11.0, 9.0, 8.0]


# picking a worst, in both orders

@pytest.mark.parametrize("first, second, corner", [(2.0, 3.5, "b"), (3.5, 2.0, "a")])
def test_worst_access_in_either_order(first, second, corner):
    runs = [crossings.Run("function", "a", {"bits_wrong": 0.0, "access_ns": first}),
            crossings.Run("function", "b", {"bits_wrong": 0.0, "access_ns": second})]
    _, worst = crossings.tabulate(runs, LIMITS)
    assert worst == (max(first, second), "function", corner)


@pytest.mark.parametrize("function_access, wake_access, bench", [(2.9, 3.1, "wake"), (3.1, 2.9, "function")])
def test_worst_access_over_both_benches(function_access, wake_access, bench):
    runs = [crossings.Run("function", "a", {"bits_wrong": 0.0, "access_ns": function_access}),
            crossings.Run("wake", "a", {"wake_ns": 20.0, "access_ns": wake_access, "bits_wrong": 0.0})]
    _, worst = crossings.tabulate(runs, LIMITS)
    assert worst[:2] == (3.1, bench)


@pytest.mark.parametrize("first, second", [(3.99, 4.01), (4.01, 3.99)])
def test_access_miss_in_either_order(first, second):
    runs = [crossings.Run("function", "a", {"bits_wrong": 0.0, "access_ns": first}),
            crossings.Run("function", "b", {"bits_wrong": 0.0, "access_ns": second})]
    tables, _ = crossings.tabulate(runs, LIMITS)
    assert tables["function"]["a"]["access_ns"].missed == (first > 4.0)
    assert tables["function"]["b"]["access_ns"].missed == (second > 4.0)


@pytest.mark.parametrize("settle, miss", [(0.9, False), (-0.9, False), (1.2, True), (-1.2, True)])
def test_settling_is_held_on_both_sides(settle, miss):
    figures = {"inl_settle_1_mv": settle, "inr_settle_1_mv": 0.0, "inl_settle_0_mv": 0.0, "inr_settle_0_mv": 0.0, "reads_wrong": 0.0}
    tables, _ = crossings.tabulate([crossings.Run("settling", "a", figures)], LIMITS)
    assert tables["settling"]["a"]["inl_settle_1_mv"].missed == miss


# failures

def test_missing_run_fails():
    run, = collected(("settling", "ss_1p32V_85C"))
    assert run.failure == "not run"
    tables, _ = crossings.tabulate([run], LIMITS)
    assert all(cell.failure for cell in tables["settling"]["ss_1p32V_85C"].values())
    assert crossings.status(tables) == 2


def test_missing_figure_fails_its_own_cell():
    run, = collected(("settling", "sf_1p08V_m40C"))
    assert not run.failure
    tables, _ = crossings.tabulate([run], LIMITS)
    row = tables["settling"]["sf_1p08V_m40C"]
    assert row["inr_settle_0_mv"].failure == "no figure"
    assert row["inr_settle_1_mv"].value == 6.9 and row["inr_settle_1_mv"].missed
    assert crossings.status(tables) == 2


def test_garbled_value_fails():
    run, = collected(("settling", "sf_1p32V_85C"))
    assert run.failure == "garbled value of inr_settle_1_mv"
    tables, _ = crossings.tabulate([run], LIMITS)
    assert crossings.status(tables) == 2


def test_garbled_line_fails():
    run, = collected(("settling", "sf_1p32V_m40C"))
    assert run.failure == "garbled line in values.csv"


def test_crashed_run_fails():
    run, = collected(("settling", "ff_1p08V_m40C"))
    assert run.failure == "signoff sim exited 1"


def test_whole_script_exits_non_zero_on_a_missing_run(tmp_path):
    page = tmp_path / "crossings.rst"
    status = crossings.main(["--no-run", "--runs", str(CASES.relative_to(ROOT)), "--page", str(page),
                             "--bench", "settling=fs_1p32V_85C,ss_1p32V_85C"])
    assert status == 2
    text = page.read_text()
    assert "**failed** (not run)" in text
    assert "settling at fs_1p32V_85C, ss_1p32V_85C" in text
    assert "``python3 scripts/crossings.py --jobs 3``" in text


# page

def test_page_keeps_columns_marks_and_worst(tmp_path):
    runs, tables, worst = known_tables()
    config = crossings.read_toml(ROOT / crossings.CONFIG)
    chosen = {"function": ["ff_1p32V_85C", "ss_1p08V_m40C"], "wake": ["ss_1p08V_m40C"]}
    page = tmp_path / "crossings.rst"
    crossings.write_page(page, runs[:3], tables, worst, LIMITS, config, "python3 scripts/crossings.py", chosen)
    lines = page.read_text().splitlines()
    row = lines.index("   * - ss_1p08V_m40C")
    assert lines[row + 1:row + 3] == ["     - 0", "     - **4.37 missed**"]
    assert "1 of 2 corners miss a limit of this table." in lines
    assert "The worst access measured over these corners is 4.37 ns (function bench, ss_1p08V_m40C)." in lines
    assert "This page does not hold the whole crossings: sleep and settling were not run and function and wake were run only at the corners listed." in lines
    cpu = lines.index("   * - function", row)
    assert lines[cpu + 1:cpu + 4] == ["     - 2 of 2", "     - 840", "     - 420"]


# configuration

def test_crossings_simulate_what_the_signoff_simulates():
    config = crossings.read_toml(ROOT / crossings.CONFIG)
    signoff = crossings.read_toml(ROOT / crossings.SIGNOFF_CONFIG)
    targets = crossings.read_toml(ROOT / crossings.TARGETS_CONFIG)
    assert crossings.check_same(config, signoff, targets) == []
    changed = dict(config, spice={"options": "method=trap reltol=1e-3"})
    assert crossings.check_same(changed, signoff, targets) == [f"[spice] differs from {crossings.SIGNOFF_CONFIG}"]


def test_crossings_hold_the_box_and_the_passive_corners():
    corners = {corner["name"]: corner for corner in crossings.read_toml(ROOT / crossings.CONFIG)["corner"]}
    assert len(corners) == 18
    assert corners["ss_1p08V_m40C_res_bcs"] == {"name": "ss_1p08V_m40C_res_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"}
    assert corners["ff_1p32V_85C_res_wcs"]["res"] == "wcs" and corners["ff_1p32V_85C_res_wcs"]["temp"] == 85
    assert corners["fs_1p32V_m40C"] == {"name": "fs_1p32V_m40C", "process": "fs", "vdd": 1.32, "temp": -40}


def test_a_layout_key_names_the_extracted_cell():
    config = crossings.read_toml(ROOT / crossings.CONFIG)
    plain = dict(config, cell=[cell for cell in config["cell"] if "layout" not in cell])
    assert crossings.extracted_cells(plain) == []
    drawn = dict(plain, cell=[*plain["cell"], {"name": "sense_slice", "layout": "build/sense_slice.gds"}])
    assert crossings.extracted_cells(drawn) == ["sense_slice"]
    assert "sense_slice extracted" in crossings.source_words(crossings.extracted_cells(drawn))


def test_cell_text():
    assert crossings.cell_text(crossings.Cell(-14.1221, missed=True, unit="mV")) == "**-14.12 missed**"
    assert crossings.cell_text(crossings.Cell(5.421e-06, unit="mV")) == "0.00"
    assert crossings.cell_text(crossings.Cell(-0.000536, unit="mV")) == "0.00"
    assert crossings.cell_text(crossings.Cell(2.843, unit="ns")) == "2.843"
    assert crossings.cell_text(crossings.Cell(failure="no figure")) == "**failed** (no figure)"


def test_a_crashing_signoff_gives_failed_cells(tmp_path):
    page = tmp_path / "crossings.rst"
    status = crossings.main(["--runs", str(tmp_path / "runs"), "--page", str(page), "--signoff", "false",
                             "--bench", "settling=fs_1p32V_85C", "--jobs", "1"])
    assert status == 2
    assert page.read_text().count("**failed** (signoff sim exited 1)") == 5


def test_page_without_an_access_bench(tmp_path):
    runs = collected(("sleep", "ff_1p32V_85C"))
    tables, worst = crossings.tabulate(runs, LIMITS)
    page = tmp_path / "crossings.rst"
    config = crossings.read_toml(ROOT / crossings.CONFIG)
    crossings.write_page(page, runs, tables, worst, LIMITS, config, "python3 scripts/crossings.py", {"sleep": ["ff_1p32V_85C"]})
    text = page.read_text()
    assert "worst access" not in text and "     - 4.74" in text
