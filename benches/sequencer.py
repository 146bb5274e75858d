#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl/wake_sequencer_model.sv"
BENCHES = {"sequences": ROOT / "rtl/tb_sequencer.sv", "reset": ROOT / "rtl/tb_sequencer_reset.sv"}
RTL = ROOT / "rtl/wake_sequencer.sv"
NETLIST = ROOT / "build/rtl/wake_sequencer.v"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
SHOWN = 10


class BenchError(Exception):
    pass


def summary(text):
    counts = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} '{name} = ' lines in the log, one expected")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"unreadable {name} count '{found[0]}'")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise BenchError("the bench made no check")

    # a failure count that disagrees with the FAIL lines is a broken bench
    printed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if printed and not counts["failures"]:
        raise BenchError(f"{printed} FAIL lines with a failure count of 0")
    if counts["failures"] and not printed:
        raise BenchError(f"a failure count of {counts['failures']} with no FAIL line")
    return counts["checks"], counts["failures"]


def tail(text, lines=8):
    return "\n".join(text.strip().splitlines()[-lines:])


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / name for name in KIT_MODELS]


def tool(variable, default):
    name = os.environ.get(variable, default)
    if not shutil.which(name):
        raise BenchError(f"{name} is not installed")
    return name


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(view, design, bench, workdir, tools):
    iverilog, vvp = tools
    source = BENCHES[bench]
    sources = [source, MODEL, design, *kit_models()]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path} is missing" + ("; run make rtl" if path == NETLIST else ""))

    name = f"{view}_{bench}"
    image = workdir / f"{name}.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-s", source.stem, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{view} {bench}: iverilog exited with {compiled.returncode}\n{tail(compiled.stderr)}")

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{view} {bench}: vvp exited with {ran.returncode}\n{tail(ran.stdout + ran.stderr)}")
    try:
        checks, failures = summary(ran.stdout)
    except BenchError as error:
        raise BenchError(f"{view} {bench}: {error}") from None
    shown = [line for line in ran.stdout.splitlines() if line.startswith("FAIL")][:SHOWN]
    return checks, failures, shown


def run_all(views, workdir):
    tools = (tool("IVERILOG", "iverilog"), tool("VVP", "vvp"))
    total = 0
    for view, design in views.items():
        for bench in BENCHES:
            start = cpu_seconds()
            checks, failures, shown = run_bench(view, design, bench, workdir, tools)
            print(f"{view} {bench}: {checks} checks, {failures} failures, {cpu_seconds() - start:.1f} s of CPU")
            for line in shown:
                print(f"  {line}")
            total += failures
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the wake sequencer's Icarus bench and reset test on the RTL and the gate-level netlist.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="RTL view")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="gate-level view")
    parser.add_argument("--out", type=Path, help="folder for the logs (default $SIGNOFF_DIR, else a temporary one)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any check fails")
    args = parser.parse_args(argv)

    views = {"rtl": args.rtl.resolve(), "gates": args.netlist.resolve()}
    out = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if out:
            out.mkdir(parents=True, exist_ok=True)
            total = run_all(views, out)
        else:
            with tempfile.TemporaryDirectory(prefix="sequencer_") as folder:
                total = run_all(views, Path(folder))
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 2

    print(f"failures = {total}")
    return 1 if args.strict and total else 0


if __name__ == "__main__":
    sys.exit(main())
