import pathlib
import struct
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import type_stimulus as stimulus  # noqa: E402

VARIABLES = [("time", "time"), ("v(out)", "voltage"), ("v(x1.n#gp)", "voltage"), ("v1#branch", "current"),
             ("v(in)", "voltage")]
POINTS = [(0.0, 0.0, 0.1, 1e-3, 1.2), (1e-9, 0.25, 0.2, 2e-3, 1.2), (2e-9, 0.625, 0.3, 3e-3, 1.1)]


def header(flags="real", count=len(VARIABLES), points=len(POINTS)):
    lines = ["Title: restart test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(VARIABLES)]
    return "\n".join(lines) + "\n"


def binary_raw(path, **fields):
    body = b"".join(struct.pack(f"<{len(point)}d", *point) for point in POINTS)
    path.write_bytes(header(**fields).encode() + b"Binary:\n" + body)
    return path


def ascii_raw(path):
    values = []
    for index, point in enumerate(POINTS):
        values.append(f" {index}\t{point[0]:.15e}")
        values += [f"\t{value:.15e}" for value in point[1:]]
    path.write_text(header() + "Values:\n" + "\n".join(values) + "\n")
    return path


@pytest.mark.parametrize("write", [binary_raw, ascii_raw])
def test_final_voltages_are_the_nodes_at_the_last_point(tmp_path, write):
    voltages = stimulus.final_voltages(write(tmp_path / "state.raw"))
    assert voltages == [("out", pytest.approx(0.625)), ("in", pytest.approx(1.1))]


def test_a_raw_file_cut_short_fails(tmp_path):
    path = binary_raw(tmp_path / "state.raw")
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(stimulus.RestartError, match="cut short"):
        stimulus.final_voltages(path)


def test_a_raw_file_with_the_wrong_count_fails(tmp_path):
    with pytest.raises(stimulus.RestartError, match="lists 5 variables"):
        stimulus.final_voltages(binary_raw(tmp_path / "state.raw", count=6))


def test_an_ac_raw_file_fails(tmp_path):
    with pytest.raises(stimulus.RestartError, match="not a real waveform"):
        stimulus.final_voltages(binary_raw(tmp_path / "state.raw", flags="complex"))


def test_a_file_with_no_values_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(header())
    with pytest.raises(stimulus.RestartError, match="no values"):
        stimulus.final_voltages(path)


def test_nodes_that_only_sources_touch_are_found():
    lines = ["* title", "vdecide decide 0 4.6e-9", "vdd vdd 0 1.2", "vclk clk_source 0 pulse(0 1.2 1n)",
             "rclk clk_source clk 200", "xinv out clk vdd 0 inv", "+ vdecide_like",
             "bdecision decision 0 v = v(out) - v(clk)", ".tran 1p 1n"]
    assert stimulus.source_only_nodes(lines) == {"decide", "decision"}


def test_restart_deck_holds_every_node_and_the_temperature(tmp_path):
    circuit = tmp_path / "circuit.cir"
    circuit.write_text("* expanded\nvin in 0 1.1\nrout in out 1k\ncout out 0 1p\n.tran 1p 1n\n.end\n")
    deck = tmp_path / "restart.cir"
    stimulus.write_restart(binary_raw(tmp_path / "state.raw"), circuit, -40, deck)
    lines = deck.read_text().splitlines()
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert ".temp -40" in lines
    assert ".ic v(out)=6.250000000000000e-01" in lines
    assert ".ic v(in)=1.100000000000000e+00" in lines
    assert not any("#" in line for line in lines if line.startswith(".ic"))


def test_restart_of_a_circuit_with_no_tran_fails(tmp_path):
    circuit = tmp_path / "circuit.cir"
    circuit.write_text("* expanded\nvin in 0 1.1\n.end\n")
    with pytest.raises(stimulus.RestartError, match="no .tran"):
        stimulus.write_restart(binary_raw(tmp_path / "state.raw"), circuit, 27, tmp_path / "restart.cir")


def test_restart_with_a_missing_state_exits_non_zero(tmp_path):
    circuit = tmp_path / "circuit.cir"
    circuit.write_text("* expanded\nvin in 0 1.1\n.tran 1p 1n\n.end\n")
    script = pathlib.Path(stimulus.__file__)
    result = subprocess.run([sys.executable, str(script), "--restart", str(tmp_path / "missing.raw"),
                             "--circuit", str(circuit), "--celsius", "27", "--deck", str(tmp_path / "restart.cir")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "restart.cir").exists()
