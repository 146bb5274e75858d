import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import type_column  # noqa: E402
import type_stimulus  # noqa: E402
from type_netlists import BUILT_ROWS  # noqa: E402

BITCELL = (ROOT / "cells" / "bitcell.spice").read_text()


@pytest.mark.parametrize("built", [(0, 1, 63), BUILT_ROWS, tuple(range(64))])
def test_every_row_is_a_cell_or_counted_in_a_lump(built):
    lines = type_column.column_lines(BITCELL, "test_column", built)
    cells = [line for line in lines if line.startswith("xcell")]
    lumps = [int(re.search(r"count=(\d+)", line).group(1)) for line in lines if line.startswith("xidle")]
    assert len(cells) == len(built)
    assert sum(lumps) == 64 - len(built)
    assert all(count > 0 for count in lumps)


def test_lumped_cell_repeats_every_device_of_the_bitcell():
    lumped = type_column.lumped_cell_lines(BITCELL)
    devices = [line for line in BITCELL.splitlines() if line.startswith("x")]
    repeated = [line for line in lumped if line.startswith("x")]
    assert len(repeated) == len(devices) == 10
    assert all(line.endswith("m={count}") for line in repeated)
    assert lumped[1].split()[2:] == BITCELL.split(".subckt bitcell", 1)[1].splitlines()[0].split() + ["count=1"]


def test_replica_column_holds_64_stacks_and_fires_the_farthest():
    lines = type_column.replica_netlist(BITCELL)
    counts = {}
    for line in lines:
        found = re.match(r"x(leak|fire)_access(\d) \S+ (\S+) .* m=(\d+)$", line)
        if found:
            counts[(found.group(1), int(found.group(2)))] = (found.group(3), int(found.group(4)))
    assert sum(count for _, count in counts.values()) == 64
    assert counts[("fire", 3)] == ("rwl", type_column.REPLICA_FIRED)
    assert all(gate == "vss" for (kind, _), (gate, _) in counts.items() if kind == "leak")


def test_initial_states_refuse_a_1_in_a_lumped_row():
    idle = next(row for row in range(64) if row not in BUILT_ROWS)
    with pytest.raises(ValueError):
        type_stimulus.initial_states({idle: 1})
    lines = type_stimulus.initial_states({BUILT_ROWS[0]: 1})
    assert any(f"xcell{BUILT_ROWS[0]}.q)={{vdd}}" in line for line in lines)
    assert sum("xidle" in line for line in lines) == 4
