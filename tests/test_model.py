import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import regfile_model  # noqa: E402
from measure import MeasureError, fit_log, parse_figures, require, worst  # noqa: E402


def corner(**changes):
    values = dict(
        name="test", vdd=1.2, vref=1.07, t_release=0.7e-9, t_rwl=0.6e-9, t_rwl_end=5.6e-9, t_amp=1.5e-9, t_le=1.7e-9,
        i_cell=50e-6, i_leak=1e-9, c_rbl=60e-15,
        regeneration_one=(0.0, -0.1e-9), regeneration_zero=(0.0, -0.1e-9),
        t_dq={"rise": 0.3e-9, "fall": 0.25e-9}, t_gq={"rise": 0.3e-9, "fall": 0.28e-9},
        offset_after_one=-7e-3, offset_after_zero=-5e-3, offset_sigma=5e-3, noise=1e-3)
    values.update(changes)
    return regfile_model.Corner(**values)


def test_figures_read_and_last_one_wins():
    text = "Circuit: x\nt_amp = 1.5e-9\nnoise   =  2e-3  \nt_amp = 1.6e-9\nNote: done\n"
    figures = parse_figures(text)
    assert figures == {"t_amp": 1.6e-9, "noise": 2e-3}


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        parse_figures("t_amp = 1.5e-9\ni_on = nan-ish\n")


def test_missing_and_failed_measures_fail():
    figures = parse_figures("a = 1\nb = -1e9\n")
    assert require(figures, "a") == 1
    with pytest.raises(MeasureError):
        require(figures, "b")
    with pytest.raises(MeasureError):
        require(figures, "c")


def test_fit_recovers_a_known_law():
    a, b = 0.2e-9, -0.08e-9
    steps = [0.03, 0.07, 0.13]
    times = [a + b * math.log(step) for step in steps]
    fit_a, fit_b = fit_log(steps, times)
    assert fit_a == pytest.approx(a, rel=1e-9)
    assert fit_b == pytest.approx(b, rel=1e-9)
    negative = fit_log([-step for step in steps], times)
    assert negative[1] == pytest.approx(b, rel=1e-9)


def test_fit_refuses_mixed_signs_and_one_point():
    with pytest.raises(MeasureError):
        fit_log([0.1, -0.1], [1e-10, 2e-10])
    with pytest.raises(MeasureError):
        fit_log([0.1], [1e-10])
    with pytest.raises(MeasureError):
        fit_log([0.1, 0.1], [1e-10, 2e-10])


def test_worst_in_both_orders():
    assert worst([1.0, 3.0, 2.0]) == (3.0, 1)
    assert worst([3.0, 1.0, 2.0]) == (3.0, 0)
    with pytest.raises(MeasureError):
        worst([])


def test_bitline_step_follows_discharge():
    model = corner()
    # 0.9 ns of 50 uA on 60 fF is 750 mV
    assert regfile_model.bitline_step(model, 0, 0.9e-9) == pytest.approx(0.13 - 0.75 - 0.9e-9 * 1e-9 / 60e-15, rel=1e-6)
    assert regfile_model.bitline_step(model, 1, 0.9e-9) == pytest.approx(0.13 - 1.5e-5, rel=1e-6)
    assert regfile_model.bitline_step(model, 0, 10e-9) == pytest.approx(-1.07)


def test_wordline_pulse_ends_the_cell_discharge():
    # the wordline closes 0.3 ns after the release, so 50 uA on 60 fF take 250 mV, and the leakage runs on
    model = corner(t_rwl_end=1.0e-9)
    assert regfile_model.wordline_time(model, 0.8e-9) == pytest.approx(0.3e-9)
    assert regfile_model.bitline_step(model, 0, 0.8e-9) == pytest.approx(0.13 - 0.25 - 0.8e-9 * 1e-9 / 60e-15, rel=1e-6)
    assert regfile_model.bitline_step(model, 1, 0.8e-9) == pytest.approx(0.13 - 0.8e-9 * 1e-9 / 60e-15, rel=1e-6)
    # a wordline that opens after the release starts the window, and the window never outlasts the sense time
    assert regfile_model.wordline_time(corner(t_rwl=0.8e-9, t_rwl_end=1.0e-9), 0.7e-9) == pytest.approx(0.2e-9)
    assert regfile_model.wordline_time(model, 0.1e-9) == pytest.approx(0.1e-9)
    assert regfile_model.wordline_time(corner(t_rwl_end=0.5e-9), 0.8e-9) == 0.0


def test_sense_time_takes_the_later_start():
    assert regfile_model.sense_time(corner()) == pytest.approx(0.8e-9)
    assert regfile_model.sense_time(corner(t_rwl=0.9e-9)) == pytest.approx(0.6e-9)


def test_access_takes_the_later_path():
    # latch opens late: access is the gate path
    assert regfile_model.access_time(corner(regeneration_one=(0.0, 0.0)), 1) == pytest.approx(1.7e-9 + 0.3e-9)
    # latch opens early: access is the decision plus the data path
    early = corner(t_le=0.5e-9, regeneration_one=(0.4e-9, 0.0))
    assert regfile_model.access_time(early, 1) == pytest.approx(1.5e-9 + 0.4e-9 + 0.3e-9)
    falling = corner(t_le=0.5e-9, regeneration_zero=(0.4e-9, 0.0))
    assert regfile_model.access_time(falling, 0) == pytest.approx(1.5e-9 + 0.4e-9 + 0.25e-9)


def test_margin_takes_the_worse_memory_for_each_read():
    model = corner(offset_after_one=-7e-3, offset_after_zero=+4e-3, noise=0.0)
    one = regfile_model.bitline_step(model, 1, 0.8e-9) - 4e-3
    assert regfile_model.read_margin(model) == pytest.approx(one, rel=1e-9)
    swapped = corner(offset_after_one=+4e-3, offset_after_zero=-7e-3, noise=0.0)
    assert regfile_model.read_margin(swapped) == pytest.approx(one, rel=1e-9)
    assert regfile_model.read_margin(corner(noise=2e-3)) == pytest.approx(
        regfile_model.read_margin(corner(noise=0.0)) - 6e-3)


def test_failure_probability_against_a_known_tail():
    # a 1 with 100 mV of signal beyond 10 mV of spread is 10 sigma, a 0 with no sense time is certain to fail
    model = corner(i_leak=0.0, vref=1.1, offset_after_one=0.0, offset_after_zero=0.0, offset_sigma=6e-3, noise=8e-3)
    probability = regfile_model.failure_probability(model, 0.0)
    assert probability == pytest.approx(0.5 * (regfile_model.normal_tail(10.0) + regfile_model.normal_tail(-10.0)))
    assert regfile_model.normal_tail(0.0) == pytest.approx(0.5)
    assert regfile_model.normal_tail(1.0) == pytest.approx(0.158655, rel=1e-5)


def test_drawn_reads_fail_at_the_tail_rate():
    # a 1 sigma margin on reads of a 1 fails about 16% of them, half of all reads are ones
    model = corner(i_leak=0.0, vref=1.19, offset_after_one=0.0, offset_after_zero=0.0, offset_sigma=10e-3, noise=0.0)
    failures, least = regfile_model.draw_reads(model, 2e-9, 200000, seed=1)
    assert failures / 200000 == pytest.approx(0.5 * 0.158655, rel=0.03)
    assert least < 0


def project_with_include(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text("r1 a b 1k\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    return tmp_path / "deck.sp"


def test_included_project_files_are_inlined(tmp_path, monkeypatch):
    deck = project_with_include(tmp_path, monkeypatch)
    deck.write_text("title\n.include $ROOT/benches/inner.spice\n.end\n")
    assert bench.inline(deck) == ["title", "* from benches/inner.spice", "r1 a b 1k", ".end"]
    deck.write_text("title\n.include $ROOT/benches/missing.spice\n")
    with pytest.raises(MeasureError):
        bench.inline(deck)


def test_decks_name_the_project_root(tmp_path, monkeypatch):
    template = project_with_include(tmp_path, monkeypatch)
    template.write_text("title\n.include $ROOT/benches/inner.spice\n.control\nshell python3 $ROOT/x.py\n.endc\n.end\n")
    deck = bench.write_deck("run", template, tmp_path, "header.spice", "netlist.spice", "cells.spice")
    text = deck.read_text()
    assert "$ROOT" not in text
    assert f"shell python3 {tmp_path}/x.py" in text


def test_offsets_read_per_sample():
    import million

    texts = ["offset_after_1_mv = -5.3\noffset_after_0_mv = -4.7\noffset_mv = -5.0\n",
             "offset_after_1_mv = 2.0\noffset_after_0_mv = 6.0\n"]
    assert million.read_offsets(texts) == ([-5.3, 2.0], [-4.7, 6.0])
    with pytest.raises(MeasureError):
        million.read_offsets(["offset_mv = -5.0\n"])
