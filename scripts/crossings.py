#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
SIGNOFF_CONFIG = "signoff/regfile.toml"
TARGETS_CONFIG = "benches/targets.toml"
LIMITS = "signoff/regfile.limits.toml"
RUNS = "build/crossings"
PAGE = "doc/crossings.rst"

# longest bench first, so that the short ones fill the other slots
FIGURES = {
    "function": ["bits_wrong", "access_ns"],
    "wake": ["wake_ns", "access_ns", "bits_wrong"],
    "sleep": ["sleep_ua"],
    "settling": ["inl_settle_1_mv", "inr_settle_1_mv", "inl_settle_0_mv", "inr_settle_0_mv", "reads_wrong"],
}
HOME = {"function": SIGNOFF_CONFIG, "wake": SIGNOFF_CONFIG, "sleep": SIGNOFF_CONFIG, "settling": TARGETS_CONFIG}
UNITS = {"ns": "ns", "ua": "uA", "mv": "mV"}
BLOCKS = {"function": "read and write path", "wake": "header and wake sequencer", "sleep": "retention asleep",
          "settling": "sense slice auto-zero"}

# The auto-zero requirement is no row of the locked limits, so it is held here.
SETTLE_SOURCE = "Sense amplifier, section Settling requirement"
SETTLE_MV = 1.0


class CrossingsError(Exception):
    pass


@dataclass
class Limit:
    least: float = None
    most: float = None

    def holds(self, value):
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)

    def text(self, unit):
        unit = f" {unit}" if unit else ""
        if self.least is not None and self.most is not None and self.least == -self.most:
            return f"within ±{self.most:g}{unit}"
        words = []
        if self.least is not None:
            words.append(f"at least {self.least:g}{unit}")
        if self.most is not None:
            words.append(f"at most {self.most:g}{unit}")
        return ", ".join(words)


@dataclass
class Cell:
    value: float = None
    failure: str = ""
    missed: bool = False
    unit: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    cpu_s: float = None
    record: dict = field(default_factory=dict)


def unit_of(figure):
    return UNITS.get(figure.rpartition("_")[2], "")


def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


# configuration

def limits_of(limits_config):
    """Bars of the specification's own rows on the figures of the page, stretch rows left out."""
    limits = {}
    for row in limits_config.get("spec", []):
        if row.get("stretch") or ("min" not in row and "max" not in row):
            continue
        bench, _, figure = row["figure"].rpartition(".")
        if figure in FIGURES.get(bench, []):
            limit = limits.setdefault((bench, figure), Limit())
            if "min" in row:
                limit.least = row["min"] if limit.least is None else max(limit.least, row["min"])
            if "max" in row:
                limit.most = row["max"] if limit.most is None else min(limit.most, row["max"])
    for figure in FIGURES["settling"]:
        if figure.endswith("_mv"):
            limits[("settling", figure)] = Limit(-SETTLE_MV, SETTLE_MV)
    return limits


def check_same(config, signoff, targets):
    """The crossings must simulate what the sign-off simulates, so every key that shapes a run must agree."""
    problems = []
    for key in ("library", "cell", "spice"):
        if config.get(key) != signoff.get(key):
            problems.append(f"[{key}] differs from {SIGNOFF_CONFIG}")
    if targets.get("spice") != signoff.get("spice"):
        problems.append(f"[spice] of {TARGETS_CONFIG} differs from {SIGNOFF_CONFIG}")
    library = signoff.get("library", {})
    for key, value in targets.get("library", {}).items():
        if key == "cells":
            if not set(value) <= set(library.get("cells", [])):
                problems.append(f"cells of {TARGETS_CONFIG} are not all in {SIGNOFF_CONFIG}")
        elif library.get(key) != value:
            problems.append(f"library key {key} of {TARGETS_CONFIG} differs from {SIGNOFF_CONFIG}")
    homes = {SIGNOFF_CONFIG: signoff, TARGETS_CONFIG: targets}
    for bench, home in HOME.items():
        ours = [entry for entry in config.get("bench", []) if entry["name"] == bench]
        theirs = [entry for entry in homes[home].get("bench", []) if entry["name"] == bench]
        if not theirs:
            problems.append(f"bench {bench} is not in {home}")
        elif ours != theirs:
            problems.append(f"bench {bench} differs from {home}")
    return problems


def extracted_cells(config):
    """Cells that a layout key takes out of the schematic."""
    library = config.get("library", {})
    own = {entry["name"]: entry for entry in config.get("cell", [])}
    return [name for name in library.get("cells", []) if "layout" in library or "layout" in own.get(name, {})]


# collecting

def collect(folder, bench, corner):
    """Figures of one run from its record and signoff's values.csv. Anything missing or unreadable is a failure."""
    run = Run(bench, corner)
    record_path = folder / "crossings.json"
    if not record_path.exists():
        run.failure = "not run"
        return run
    try:
        run.record = json.loads(record_path.read_text())
        run.cpu_s = float(run.record["cpu_s"])
        returncode = int(run.record["returncode"])
    except (ValueError, KeyError, TypeError):
        run.failure = "unreadable run record"
        return run
    if returncode != 0:
        run.failure = f"signoff sim exited {returncode}"
        return run

    values = folder / "spec" / "values.csv"
    if not values.exists():
        run.failure = "no values.csv"
        return run
    with open(values, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        run.failure = "values.csv has no header"
        return run

    wanted = {f"{bench}_{figure}": figure for figure in FIGURES[bench]}
    for line in lines[1:]:
        if len(line) != len(lines[0]):
            run.failure = "garbled line in values.csv"
            return run
        row, where, text = line[:3]
        if row not in wanted or where != corner:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            run.failure = f"garbled value of {wanted[row]}"
            return run
        if wanted[row] in run.figures:
            run.failure = f"two values of {wanted[row]}"
            return run
        run.figures[wanted[row]] = value
    return run


def tabulate(runs, limits):
    """Cells of each bench's table, and the worst access with its bench and corner."""
    tables = {}
    worst = None
    for run in runs:
        row = {}
        for figure in FIGURES[run.bench]:
            if run.failure:
                row[figure] = Cell(failure=run.failure)
            elif figure not in run.figures:
                row[figure] = Cell(failure="no figure")
            else:
                value = run.figures[figure]
                limit = limits.get((run.bench, figure))
                row[figure] = Cell(value, missed=bool(limit and not limit.holds(value)), unit=unit_of(figure))
                if figure == "access_ns" and (worst is None or value > worst[0]):
                    worst = (value, run.bench, run.corner)
        tables.setdefault(run.bench, {})[run.corner] = row
    return tables, worst


def status(tables):
    cells = [cell for table in tables.values() for row in table.values() for cell in row.values()]
    if any(cell.failure for cell in cells):
        return 2
    return 1 if any(cell.missed for cell in cells) else 0


# page

def cell_text(cell):
    if cell.failure:
        return f"**failed** ({cell.failure})"
    text = f"{cell.value:.2f}" if cell.unit == "mV" else f"{cell.value:.4g}"
    text = "0.00" if text == "-0.00" else text
    return f"**{text} missed**" if cell.missed else text


def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {item}" for item in row[1:]]
    return lines


def title(text, underline):
    return [text, underline * len(text), ""]


def corner_words(config):
    passives = []
    for corner in config.get("corner", []):
        if corner.get("res") or corner.get("cap"):
            passives.append(f"{corner['name']} (res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')})")
    box = [corner["name"] for corner in config.get("corner", []) if not (corner.get("res") or corner.get("cap"))]
    text = f"The configuration holds {len(box)} corners of process, supply and temperature with typical passives"
    if passives:
        text += ", and " + " and ".join(passives) + ", where the passives are set against the transistors"
    return text + "."


def source_words(extracted):
    if extracted:
        return f"Figures come from the schematic, with {', '.join(extracted)} extracted from its layout."
    return "Figures come from the schematic (transistor-level blocks with estimated wire loads)."


def write_page(path, runs, tables, worst, limits, config, command, chosen):
    records = [run.record for run in runs if run.record]
    dates = sorted({record["date"] for record in records if record.get("date")})
    commits = sorted({record["commit"] for record in records if record.get("commit")})
    launched = list(dict.fromkeys(record["launched"] for record in records if record.get("launched")))
    lines = title("Corner crossings", "=")
    lines += [
        "This page is generated by scripts/crossings.py and is rewritten by every run of it.",
        "",
        "The shortest testbench of each block is run once, outside CI, at the crossings that the specification's "
        "ranges allow, before the corners count as closed. " + corner_words(config) + " "
        + source_words(extracted_cells(config)),
        "",
    ]

    lines += title("Run", "-")
    every = len(config.get("corner", []))
    held = [f"{bench} at {'all ' + str(every) + ' corners' if len(corners) == every else ', '.join(corners)}"
            for bench, corners in chosen.items()]
    record = [
        ["Command", ", ".join(f"``{one}``" for one in launched) or "no run recorded"],
        ["Date", " to ".join([dates[0], dates[-1]] if len(dates) > 1 else dates) or "no run recorded"],
        ["Commit", ", ".join(commits) or "no run recorded"],
        ["Benches and corners", "; ".join(held)],
    ]
    if command not in launched:
        record.insert(1, ["Page written by", f"``{command}``"])
    lines += list_table(["Item", "Record"], record)
    lines.append("")
    not_held = [bench for bench in FIGURES if bench not in chosen]
    partial = [bench for bench, corners in chosen.items() if len(corners) < every]
    if not_held or partial:
        words = [f"{' and '.join(not_held)} {'was' if len(not_held) == 1 else 'were'} not run" if not_held else "",
                 f"{' and '.join(partial)} {'was' if len(partial) == 1 else 'were'} run only at the corners listed" if partial else ""]
        lines += [f"This page does not hold the whole crossings: {' and '.join(word for word in words if word)}.", ""]

    lines += title("Limits", "-")
    lines += [
        "A figure that is outside the specification's row on it is marked as missed. "
        f"The settle figures are held to the {SETTLE_MV:g} mV within which the auto-zero must bring INL and INR "
        f"to their trip points by the end of PRE ({SETTLE_SOURCE}), because no row of the specification bounds them. "
        "The sleep current row binds at fast 1.32 V 85 C only, and is shown against every corner here. "
        "A run that crashed, or printed no figure, gives a failed cell.",
        "",
    ]

    last_access = ([one for one in chosen if "access_ns" in FIGURES[one]] or [None])[-1]
    for bench, corners in chosen.items():
        lines += title(f"{bench.capitalize()} bench ({BLOCKS[bench]})", "-")
        header = ["Corner", *FIGURES[bench]]
        bars = ["limit", *[limits[(bench, figure)].text(unit_of(figure)) if (bench, figure) in limits else "none"
                           for figure in FIGURES[bench]]]
        rows = [bars] + [[corner, *[cell_text(tables[bench][corner][figure]) for figure in FIGURES[bench]]]
                         for corner in corners]
        lines += list_table(header, rows)
        lines.append("")
        missing = sum(any(cell.missed for cell in tables[bench][corner].values()) for corner in corners)
        if missing:
            lines += [f"{missing} of {len(corners)} corners miss a limit of this table.", ""]
        if bench == last_access:
            if worst:
                lines += [f"The worst access measured over these corners is {worst[0]:.4g} ns ({worst[1]} bench, {worst[2]}).", ""]
            else:
                lines += ["No access figure was measured.", ""]

    lines += title("CPU time", "-")
    lines += ["CPU time is that of signoff sim and the ngspice run that it starts, one thread a run.", ""]
    cpu_rows = []
    for bench, corners in chosen.items():
        times = [run.cpu_s for run in runs if run.bench == bench and run.cpu_s is not None]
        total = sum(times)
        cpu_rows.append([bench, f"{len(times)} of {len(corners)}", f"{total:.0f}", f"{total / len(times):.0f}" if times else "none"])
    lines += list_table(["Bench", "Runs recorded", "Sum over corners (s)", "Mean per corner (s)"], cpu_rows)
    lines.append("")
    Path(path).write_text("\n".join(lines))


# running

def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + " with uncommitted changes" * bool(dirty)


def simulate(signoff, config, bench, corner, folder, commit, launched):
    """One run in its own folder. The CPU time is that of signoff and the ngspice that it waits for."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [*shlex.split(signoff), "sim", config, bench, "--corner", corner, "--out", os.path.relpath(folder, ROOT), "-j", "1"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = datetime.datetime.now()
    try:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as error:
        returncode, cpu_s, output = 127, 0.0, str(error).encode()
    else:
        output = process.stdout.read()
        # wait4 gives the CPU time of this run alone, where getrusage would mix in the runs beside it
        _, status_word, usage = os.wait4(process.pid, 0)
        process.returncode = returncode = os.waitstatus_to_exitcode(status_word)
        cpu_s = usage.ru_utime + usage.ru_stime

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_bytes(output)
    record = {"returncode": returncode, "cpu_s": cpu_s, "date": started.date().isoformat(), "commit": commit,
              "command": shlex.join(command), "launched": launched}
    (folder / "crossings.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {corner}: exit {returncode}, {cpu_s:.0f} s CPU", flush=True)


def choose(config, picks):
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not picks:
        return {bench: corners for bench in FIGURES}
    chosen = {}
    for pick in picks:
        bench, _, names = pick.partition("=")
        if bench not in FIGURES:
            raise CrossingsError(f"there is no bench {bench}; there are {', '.join(FIGURES)}")
        names = names.split(",") if names else corners
        if unknown := [name for name in names if name not in corners]:
            raise CrossingsError(f"{CONFIG} has no corner {', '.join(unknown)}")
        chosen.setdefault(bench, [])
        chosen[bench] += [name for name in names if name not in chosen[bench]]
    return {bench: chosen[bench] for bench in FIGURES if bench in chosen}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the corner crossings through signoff sim and writes their page.")
    parser.add_argument("--bench", action="append", metavar="BENCH[=CORNER,...]", help="a bench, at some corners; default every bench at every corner")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once")
    parser.add_argument("--no-run", action="store_true", help="write the page from the runs already in the run folder")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        config = read_toml(ROOT / args.config)
        problems = check_same(config, read_toml(ROOT / SIGNOFF_CONFIG), read_toml(ROOT / TARGETS_CONFIG))
        if problems:
            raise CrossingsError("; ".join(problems))
        chosen = choose(config, args.bench)
    except (CrossingsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    runs_folder = ROOT / args.runs

    command = shlex.join(["python3", "scripts/crossings.py", *(argv if argv is not None else sys.argv[1:])])
    if not args.no_run:
        commit = git_commit()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, args.signoff, args.config, bench, corner, runs_folder / bench / corner, commit, command)
                       for bench, corners in chosen.items() for corner in corners]
            for future in futures:
                future.result()

    runs = [collect(runs_folder / bench / corner, bench, corner) for bench, corners in chosen.items() for corner in corners]
    limits = limits_of(read_toml(ROOT / LIMITS))
    tables, worst = tabulate(runs, limits)
    write_page(ROOT / args.page, runs, tables, worst, limits, config, command, chosen)

    failed = [f"{run.bench} {run.corner}: {run.failure}" for run in runs if run.failure]
    failed += [f"{bench} {corner}: no {figure}" for bench, table in tables.items() for corner, row in table.items()
               for figure, cell in row.items() if cell.failure == "no figure"]
    missed = [f"{bench} {corner}: {figure}" for bench, table in tables.items() for corner, row in table.items()
              for figure, cell in row.items() if cell.missed]
    for line in failed:
        print(f"failed {line}")
    for line in missed:
        print(f"missed {line}")
    print(f"wrote {args.page}: {len(runs)} runs, {len(failed)} failed, {len(missed)} figures missed")
    return status(tables)


if __name__ == "__main__":
    sys.exit(main())
