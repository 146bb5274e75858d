import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = ROOT / "tests" / "cases"
PORTS = "clk d rst_n y q"


def run(verilog, output, ports=PORTS, top="small"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(verilog), str(output),
         "--top", top, "--cells", str(CASES / "cells.spice"), "--ports", ports],
        capture_output=True, text=True)


def body(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


def test_known_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "small.v", output)
    assert result.returncode == 0, result.stderr
    assert body(output) == body(CASES / "small.spice")


@pytest.mark.parametrize("case, message", [
    ("garbled.v", "cannot read"),
    ("unknown_cell.v", "unknown cell sg13g2_nor2_1"),
    ("unknown_pin.v", "has no signal pin C"),
    ("shorted_ports.v", "cannot short"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_port_list_must_match(tmp_path):
    result = run(CASES / "small.v", tmp_path / "out.spice", ports="clk d rst_n q")
    assert result.returncode != 0
    assert "does not match" in result.stderr


def test_wrong_top_fails(tmp_path):
    result = run(CASES / "small.v", tmp_path / "out.spice", top="other")
    assert result.returncode != 0
    assert "expected other" in result.stderr


def test_missing_input_file_fails(tmp_path):
    result = run(CASES / "absent.v", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "absent.v" in result.stderr


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("")
    result = run(empty, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "missing" in result.stderr
