#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model built from them, and one transistor read to compare."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import regfile_model  # noqa: E402
from measure import MeasureError, fit_log, indexed, parse_figures, require  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
STEPS_ONE = (0.03, 0.07, 0.13)
STEPS_ZERO = (-0.08, -0.25, -0.7)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def inline(path, seen=()):
    """The deck's text with every .include of a project file replaced by that file's own text."""
    if path in seen:
        raise MeasureError(f"include loop at {path}")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line.strip())
        if found:
            target = ROOT / found.group(1)
            if not target.exists():
                raise MeasureError(f"missing include {target}")
            lines += [f"* from {found.group(1)}"] + inline(target, seen + (path,))
        else:
            lines.append(line)
    return lines


def write_deck(name, template, folder, header, netlist, kit_cells, replace=None):
    lines = inline(template)
    body = "\n".join(lines[1:])
    for key, value in (replace or {}).items():
        if key not in body:
            raise MeasureError(f"{template.name} has no {key}")
        body = body.replace(key, value)
    # the sense deck calls a project script from its control block
    body = body.replace("$ROOT", str(ROOT))
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {kit_cells}", body, ""])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def start(deck, folder):
    """One ngspice run in batch mode, started and left to run."""
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(run, deck, folder):
    """Waits for a run; its output is kept beside the deck."""
    output, _ = run.communicate()
    (folder / f"{deck.stem}.log").write_text(output)
    if run.returncode != 0:
        raise MeasureError(f"ngspice stopped on {deck.name} with exit code {run.returncode}")
    return parse_figures(output)


def initial_states(far_data):
    lines = []
    for row in range(64):
        bit = far_data if row == 63 else 0
        q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
        lines.append(f".ic v(xcolumn.xcell{row}.q)={q} v(xcolumn.xcell{row}.qb)={qb}")
    return "\n".join(lines)


def build_corner(name, vdd, runs):
    sense, zero_cell, one_cell, decoder, output, noise, offset = (
        runs[key] for key in ("sense", "bitline_zero", "bitline_one", "decoder", "output", "noise", "offset"))

    count = int(require(sense, "runs"))
    steps = indexed(sense, "step_v", count)
    if sorted(steps) != sorted(STEPS_ONE + STEPS_ZERO):
        raise MeasureError("the sense runs do not match the steps asked for")
    clock = indexed(sense, "t_clk", count)
    after = {key: [value - start for value, start in zip(indexed(sense, key, count), clock)]
             for key in ("t_release", "t_az", "t_amp", "t_le", "t_decide")}
    regeneration = [decide - amp for decide, amp in zip(after["t_decide"], after["t_amp"])]
    ones = [index for index, step in enumerate(steps) if step > 0]
    zeros = [index for index, step in enumerate(steps) if step < 0]

    # every run must decide the sign of its step
    half = vdd / 2
    sao_end = indexed(sense, "sao_end", count)
    rd_end = indexed(sense, "rd_end", count)
    sao_high_on_one = sao_end[ones[0]] > half
    rd_rises_on_one = rd_end[ones[0]] > half
    for index in ones:
        if (sao_end[index] > half) != sao_high_on_one or (rd_end[index] > half) != rd_rises_on_one:
            raise MeasureError(f"the slice misread a step of {steps[index]} V")
    for index in zeros:
        if (sao_end[index] > half) == sao_high_on_one or (rd_end[index] > half) == rd_rises_on_one:
            raise MeasureError(f"the slice misread a step of {steps[index]} V")

    # sample and second-stage gains from the smallest step, for the noise referred to the input
    smallest = min(range(count), key=lambda index: abs(steps[index]))
    net4 = require(sense, f"net4_amp_{smallest}") - require(sense, f"net4_sample_{smallest}")
    gain_inl = (require(sense, f"inl_amp_{smallest}") - require(sense, f"inl_sample_{smallest}")) / net4
    gain_inr = (require(sense, f"inr_amp_{smallest}") - require(sense, f"inr_sample_{smallest}")) / net4
    noise_inl, noise_inr = require(noise, "noise_inl", "noise_inr")
    noise_in = ((noise_inl / gain_inl) ** 2 + (noise_inr / gain_inr) ** 2) ** 0.5

    i_on_zero = require(zero_cell, "i_on")
    i_on_one = require(one_cell, "i_on")
    for run, data in ((zero_cell, 0), (one_cell, 1)):
        far = require(run, "q_far")
        if (far > half) != bool(data):
            raise MeasureError(f"the far cell did not hold {data} in the bitline run")

    clock_rise = require(decoder, "t_clk")
    t_rwl, t_rwl_end = (value - clock_rise for value in require(decoder, "t_rwl", "t_rwl_end"))
    spread = max(after["t_amp"]) - min(after["t_amp"])
    if spread > 0.02e-9:
        raise MeasureError(f"the amplify instant moved by {spread * 1e12:.0f} ps between sense runs")

    corner = regfile_model.Corner(
        name=name, vdd=vdd, vref=vdd - 0.13,
        t_release=sum(after["t_release"]) / count, t_rwl=t_rwl, t_rwl_end=t_rwl_end,
        t_amp=sum(after["t_amp"]) / count, t_le=sum(after["t_le"]) / count,
        i_cell=i_on_zero - i_on_one, i_leak=i_on_one, c_rbl=require(zero_cell, "c_rbl"),
        regeneration_one=fit_log([steps[k] for k in ones], [regeneration[k] for k in ones]),
        regeneration_zero=fit_log([steps[k] for k in zeros], [regeneration[k] for k in zeros]),
        t_dq={"rise": require(output, "t_dq_rise"), "fall": require(output, "t_dq_fall")},
        t_gq={"rise": require(output, "t_gq_rise"), "fall": require(output, "t_gq_fall")},
        rd_rises_on_one=rd_rises_on_one,
        offset_after_one=require(offset, "offset_after_1_mv") * 1e-3,
        offset_after_zero=require(offset, "offset_after_0_mv") * 1e-3,
        noise=noise_in,
        sources={"gain_inl": gain_inl, "gain_inr": gain_inr, "noise_inl": noise_inl, "noise_inr": noise_inr,
                 "t_az": sum(after["t_az"]) / count})
    if corner.i_cell <= 0 or corner.c_rbl <= 0:
        raise MeasureError("the bitline run gave no read current or no capacitance")
    return corner


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set; it runs under signoff", file=sys.stderr)
        return 2
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    kit_cells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    for needed in (kit_cells, spiceinit, ROOT / "build/rtl/wake_sequencer.spice"):
        if not needed.exists():
            print(f"model bench: missing {needed}", file=sys.stderr)
            return 2
    shutil.copy(spiceinit, folder / ".spiceinit")
    os.environ.setdefault("PDK_ROOT", str(kit.parent))
    os.environ["PDK"] = "ihp-sg13g2"

    decks = {
        "sense": (DECKS / "sense.sp", {"@STEPS@": " ".join(f"{step:g}" for step in STEPS_ONE + STEPS_ZERO)}),
        "bitline_zero": (DECKS / "bitline.sp", {"@STATES@": initial_states(0)}),
        "bitline_one": (DECKS / "bitline.sp", {"@STATES@": initial_states(1)}),
        "decoder": (DECKS / "decoder.sp", None),
        "output": (DECKS / "output.sp", None),
        "noise": (DECKS / "noise.sp", None),
        "offset": (ROOT / "benches/offset.sp", None),
        "read": (DECKS / "read.sp", None),
    }
    # the transistor read, the longest run, goes beside the block runs, which follow one another
    read = None
    try:
        runs = {}
        decks = {key: write_deck(key, template, folder, header, netlist, kit_cells, replace)
                 for key, (template, replace) in decks.items()}
        read = start(decks["read"], folder)
        for key, deck in decks.items():
            if key != "read":
                runs[key] = finish(start(deck, folder), deck, folder)
        runs["read"] = finish(read, decks["read"], folder)
        corner = build_corner(name, vdd, runs)
        bits_wrong = require(runs["read"], "bits_wrong")
        transistor = require(runs["read"], "access_ns") * 1e-9 if bits_wrong == 0 else None
    except MeasureError as error:
        if read is not None and read.poll() is None:
            read.kill()
            read.wait()
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    model = regfile_model.worst_access(corner)
    t_sense = regfile_model.sense_time(corner)
    parameters = {key: value for key, value in vars(corner).items()}
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    figures = {
        "model_access_ns": model * 1e9,
        "sense_time_ns": t_sense * 1e9,
        "rwl_ns": corner.t_rwl * 1e9,
        "rwl_end_ns": corner.t_rwl_end * 1e9,
        "amp_ns": corner.t_amp * 1e9,
        "cell_current_ua": corner.i_cell * 1e6,
        "leakage_na": corner.i_leak * 1e9,
        "rbl_capacitance_ff": corner.c_rbl * 1e15,
        "step_one_mv": regfile_model.bitline_step(corner, 1, t_sense) * 1e3,
        "step_zero_mv": regfile_model.bitline_step(corner, 0, t_sense) * 1e3,
        "offset_after_1_mv": corner.offset_after_one * 1e3,
        "offset_after_0_mv": corner.offset_after_zero * 1e3,
        "ktc_noise_estimate_mv": corner.noise * 1e3,
        "read_margin_mv": regfile_model.read_margin(corner) * 1e3,
        "transistor_bits_wrong": bits_wrong,
    }
    if transistor is not None:
        figures["transistor_access_ns"] = transistor * 1e9
        figures["access_error_pct"] = abs(model - transistor) / transistor * 100
    else:
        print("model bench: the transistor read was wrong, so the model cannot be compared", file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
