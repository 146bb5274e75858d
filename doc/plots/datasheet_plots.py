#!/usr/bin/env python3
"""Draws the datasheet's curves from recorded runs: the crossings page, the offset samples and the million-read run."""

import csv
import json
import pathlib
import re
import statistics

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
DOC = HERE.parent
SIZE = (5.0, 3.4)


def crossings_access():
    """Access of the function bench at each crossing, read from the tables of doc/crossings.rst."""
    text = (DOC / "crossings.rst").read_text()
    section = text.split("Function bench")[1].split("Wake bench")[0]
    rows = re.findall(r"\* - (\w+)\n\s+- (\S+)\n\s+- (\S+)", section)
    access = {}
    for corner, bits_wrong, value in rows:
        found = re.fullmatch(r"(tt|ss|ff|sf|fs)_(\d)p(\d\d)V_(m?\d+)C", corner)
        if found:
            process, volts, hundredths, temperature = found.groups()
            key = (process, int(temperature.replace("m", "-")))
            access.setdefault(key, []).append((int(volts) + int(hundredths) / 100, float(value)))
    if not access:
        raise SystemExit("no function rows in doc/crossings.rst")
    return access


def plot_access():
    figure, axes = plt.subplots(figsize=SIZE)
    for (process, temperature), points in sorted(crossings_access().items()):
        points.sort()
        style = "-o" if temperature < 0 else "--s"
        axes.plot([p[0] for p in points], [p[1] for p in points], style, label=f"{process} {temperature} C", markersize=4)
    axes.axhline(4.0, color="black", linewidth=0.8)
    axes.text(1.09, 3.85, "limit 4.0 ns", fontsize=7)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("Access over the corner crossings (extracted sense slice)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "access_crossings.png", dpi=110)


def plot_offsets():
    samples = {}
    with (HERE / "offset_samples.csv").open() as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            samples.setdefault((row["bench"], row["corner"]), []).append(float(row["offset_mv"]))
    figure, axes = plt.subplots(figsize=SIZE)
    bins = [edge * 2.5 for edge in range(-40, 41)]
    for key, label in ((("offset", "tt_1p20V_27C"), "cancelled, tt"), (("offset", "ss_1p08V_m40C"), "cancelled, ss cold"),
                       (("offset_plain", "tt_1p20V_27C"), "plain latch, tt")):
        values = samples[key]
        sigma = statistics.stdev(values)
        axes.hist(values, bins=bins, alpha=0.55, label=f"{label}: mean {statistics.fmean(values):.1f}, sigma {sigma:.1f} mV")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples of 40")
    axes.set_title("Sense offset, fixed-seed mismatch (extracted sense slice)", fontsize=9)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(DOC / "offset_distribution.png", dpi=110)


def plot_failures():
    results = json.loads((DOC / "million.json").read_text())
    figure, axes = plt.subplots(figsize=SIZE)
    for result in results:
        curve = [(time, probability) for time, probability in result["curve"] if probability > 1e-30]
        axes.semilogy([p[0] for p in curve], [p[1] for p in curve], label=f"{result['corner']}")
        axes.plot([result["sense_time_ns"]], [max(result["nominal"]["probability"], 1e-30)], "v", color="gray")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sense time, wordline to amplify (ns)")
    axes.set_ylabel("failure probability of a read")
    axes.set_title("Model: read failure against sense time and supply", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(DOC / "failure_probability.png", dpi=110)


if __name__ == "__main__":
    plot_access()
    plot_offsets()
    plot_failures()
