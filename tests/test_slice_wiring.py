import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
SCRIPT = ROOT / "scripts" / "slice_wiring.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_sense_node_capacitors_are_typed(tmp_path):
    target = tmp_path / "wiring.spice"
    result = run("type", "--extracted", str(CASES / "extracted.spice"), "--out", str(target))
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    capacitors = [line.split() for line in lines if line.startswith("cwire")]
    assert capacitors == [
        ["cwire0", "inl", "vss", "2.000f"],
        ["cwire1", "az", "out", "1.500f"],
        ["cwire2", "inl", "inr", "0.500f"],
    ]
    totals = next(line for line in lines if line.startswith("* wiring in fF"))
    assert "inl 2.50" in totals and "out 1.50" in totals and "inr 0.50" in totals and "net4 0.00" in totals


def test_garbled_value_fails(tmp_path):
    result = run("type", "--extracted", str(CASES / "garbled.spice"), "--out", str(tmp_path / "wiring.spice"))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_extraction_fails(tmp_path):
    result = run("type", "--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path / "wiring.spice"))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_wired_schematic_holds_the_wiring_inside_the_slice(tmp_path):
    target = tmp_path / "sense_slice.spice"
    result = run("wire", "--out", str(target))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    schematic = (ROOT / "cells" / "sense_slice.spice").read_text()
    wiring = [line for line in (ROOT / "cells" / "sense_slice_wiring.spice").read_text().splitlines()
              if line.startswith("cwire")]
    body = text.split(".subckt sense_slice", 1)[1].split("\n.ends", 1)[0]
    assert wiring and all(line in body for line in wiring)
    assert "cwire" not in schematic
