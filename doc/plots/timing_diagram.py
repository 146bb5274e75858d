#!/usr/bin/env python3
"""Draws doc/timing_diagram.png, the pins' order of events from the port table, not from a simulation."""

import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD = 10.0
CYCLES = 11
OUT = pathlib.Path(__file__).resolve().parent.parent / "timing_diagram.png"

# (time, level) steps of each pin; inputs change at the clock fall before the edge that samples them
PINS = [
    ("CLK", None),
    ("PD", [(0, 0), (15, 1), (51, 0)]),
    ("READY", [(0, 1), (20, 0), (70, 1)]),
    ("RE, RA", [(0, 0), (5, 1), (15, 0), (75, 1), (85, 0)]),
    ("RE_B, RA_B", [(0, 0), (5, 1), (15, 0), (75, 1), (85, 0)]),
    ("WE, WA, WD", [(0, 0), (5, 1), (15, 0)]),
    ("headers (weak, main)", [(0, 1), (40, 0), (51, 0.5), (60, 1)]),
    # low while isolated asleep, unknown from READY until the first read completes
    ("RD", [(0, 0.5), (12.5, 1), (40, 0), (70, 0.5), (82.5, 0)]),
    ("RD_B", [(0, 0.5), (12.7, 0), (70, 0.5), (82.7, 1)]),
]
NOTES = [
    (10, "reads on both\nports and write\nsampled"), (20, "N: PD high,\nREADY falls"), (30, "N+1: clamps on"),
    (40, "N+2: headers off,\ndischarge on"), (51, "PD falls: weak\nheader on"), (60, "E1: main\nheader on"),
    (70, "E2: READY\nrises"), (80, "E3: first reads\nsampled"),
]


def clock():
    points = []
    for cycle in range(CYCLES):
        points += [(cycle * PERIOD, 1), (cycle * PERIOD + PERIOD / 2, 0)]
    return points


def main():
    figure, axes = plt.subplots(figsize=(8.0, 4.2))
    for row, (name, steps) in enumerate(PINS):
        base = (len(PINS) - row - 1) * 1.5
        steps = clock() if steps is None else steps
        times, levels = [], []
        for index, (time, level) in enumerate(steps):
            end = steps[index + 1][0] if index + 1 < len(steps) else CYCLES * PERIOD
            times += [time, end]
            levels += [level, level]
        axes.plot(times, [base + 0.8 * level for level in levels], color="black", linewidth=1)
        axes.text(-2, base + 0.3, name, ha="right", va="center", fontsize=7)
    for number, (time, note) in enumerate(NOTES):
        axes.axvline(time, color="gray", linewidth=0.5, linestyle=":")
        axes.text(time + 0.5, len(PINS) * 1.5 - 0.2 + 0.9 * (number % 2), note, fontsize=5.5, va="bottom")
    axes.annotate("access, at most 4.0 ns on each port", xy=(12.5, 2.4), xytext=(22, 1.9), fontsize=6,
                  arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.annotate("", xy=(70, 10.0), xytext=(51, 10.0), arrowprops={"arrowstyle": "<->", "linewidth": 0.6})
    axes.text(53, 10.15, "wake, at most 30 ns", fontsize=6)
    axes.set_xlim(-14, CYCLES * PERIOD)
    axes.set_ylim(-0.3, len(PINS) * 1.5 + 2.1)
    axes.set_xlabel("time (ns), 100 MHz clock; order of events only, not simulated", fontsize=7)
    axes.set_yticks([])
    axes.tick_params(labelsize=6)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(OUT, dpi=120)


if __name__ == "__main__":
    main()
