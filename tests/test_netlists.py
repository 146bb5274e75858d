import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# signoff defines vdd as a parameter in every deck
DECK_PARAMETERS = {"vdd"}
FIRST_UNSAFE_TERMINAL = 100


def instance_nodes(path):
    for line in path.read_text().splitlines():
        words = [word for word in line.split(";")[0].split(" $")[0].split() if "=" not in word]
        if len(words) > 2 and words[0].lower().startswith("x"):
            yield words[0], words[1:-1]


def wide_deck(terminals_ahead):
    ports = " ".join(f"p{k}" for k in range(terminals_ahead))
    return "\n".join([
        "parameter name on a wide instance line",
        ".param vdd=1.2",
        f".subckt wide {ports} vdd",
        "r1 p0 vdd 1k",
        ".ends",
        ".subckt top vdd",
        f"xwide {ports} vdd wide",
        ".ends",
        "xtop vdd top",
        "vdd vdd 0 {vdd}",
        ".control",
        "listing expand",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("terminals_ahead, floats", [(FIRST_UNSAFE_TERMINAL - 2, False), (FIRST_UNSAFE_TERMINAL - 1, True)])
def test_ngspice_takes_late_nodes_for_parameters(tmp_path, terminals_ahead, floats):
    deck = tmp_path / "wide.sp"
    deck.write_text(wide_deck(terminals_ahead))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    resistor = [line for line in result.stdout.splitlines() if "r.xtop.xwide.r1" in line]
    assert resistor, result.stdout[-2000:]
    assert ("{vdd}" in resistor[0]) == floats


@pytest.mark.parametrize("netlist", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.name)
def test_parameter_names_lead_wide_instances(netlist):
    for name, nodes in instance_nodes(netlist):
        late = set(nodes[FIRST_UNSAFE_TERMINAL - 1:]) & DECK_PARAMETERS
        assert not late, f"{name} in {netlist.name} has {sorted(late)} at terminal {FIRST_UNSAFE_TERMINAL} or later"
