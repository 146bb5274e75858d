import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sequencer.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
from sequencer import BenchError, summary  # noqa: E402


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, **(env or {})})


def runs(stdout):
    return {(view, bench): (int(checks), int(failures)) for view, bench, checks, failures
            in re.findall(r"^(\w+) (\w+): (\d+) checks, (\d+) failures", stdout, re.MULTILINE)}


def test_summary_reads_counts():
    assert summary("random run: 3 sleeps\nchecks = 120\nFAIL [x] at 1.00 ns: y\nfailures = 3\n") == (120, 3)
    assert summary("failures = 0\nchecks = 7\n") == (7, 0)


@pytest.mark.parametrize("text", [
    "checks = 10\n",
    "failures = 0\n",
    "checks = 10\nfailures = three\n",
    "checks = 10\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 10\nFAIL [x] at 1.00 ns: y\nfailures = 0\n",
    "checks = 10\nfailures = 2\n",
    "",
])
def test_summary_rejects_broken_logs(text):
    with pytest.raises(BenchError):
        summary(text)


def test_design_passes():
    assert (ROOT / "build/rtl/wake_sequencer.v").exists(), "run make rtl first"
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 0"
    found = runs(result.stdout)
    assert set(found) == {("rtl", "sequences"), ("rtl", "reset"), ("gates", "sequences"), ("gates", "reset")}
    assert all(checks > 50 and failures == 0 for checks, failures in found.values())


def test_ready_at_e1_is_counted():
    case = CASES / "sequencer_ready_at_e1.sv"
    result = run("--rtl", case, "--netlist", case, "--strict")
    assert result.returncode == 1, result.stderr
    found = runs(result.stdout)
    assert found[("rtl", "sequences")][1] > 0
    assert "FAIL [wake after reset]" in result.stdout
    total = sum(failures for _, failures in found.values())
    assert result.stdout.splitlines()[-1] == f"failures = {total}"


def test_missing_reset_is_counted_by_the_reset_test():
    case = CASES / "sequencer_no_reset.sv"
    result = run("--rtl", case, "--netlist", case)
    assert result.returncode == 0, result.stderr
    assert runs(result.stdout)[("rtl", "reset")][1] > 0


@pytest.mark.parametrize("case", ["sequencer_missing_port.sv", "absent.sv"])
def test_design_that_cannot_build_fails(case):
    result = run("--rtl", CASES / case)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_kit_fails(tmp_path):
    result = run(env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("script", [
    "echo checks = 5; echo failures = 0; exit 139",
    "exit 0",
    "echo checks = 5",
])
def test_simulator_that_crashes_or_says_nothing_fails(tmp_path, script):
    fake = tmp_path / "vvp"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    result = run(env={"VVP": str(fake)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
