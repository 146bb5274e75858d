import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


@pytest.mark.parametrize("design", ["rtl/wake_sequencer.sv", "build/rtl/wake_sequencer.v"])
def test_smoke_sequence_in_icarus(tmp_path, design):
    source = ROOT / design
    assert source.exists(), f"{design} is missing; run make rtl"
    image = tmp_path / "smoke.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/tb_smoke.sv"), str(source),
         str(KIT_VERILOG / "sg13g2_stdcell.v"), str(KIT_VERILOG / "sg13g2_udp.v")],
        check=True, capture_output=True, text=True, timeout=120,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:]
    assert int(found.group(1)) == 0, result.stdout[-2000:]
