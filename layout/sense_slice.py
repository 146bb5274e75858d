#!/usr/bin/env python3
"""Draw the sense slice of cells/sense_slice.spice as build/layout/sense_slice.gds.

The slice was drawn for two columns of the 8T cell and sits within two columns of the 10T cell,
whose width scripts/type_column.py gives as CELL_WIDTH_UM. Every w and l is read from the
schematic, and each stage spaces its columns for its own gate lengths.
"""

import math
import pathlib
import re
import sys

import gdstk

WIDTH = 6.6
AXIS = WIDTH / 2
PITCH = 0.41

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sense_slice.spice"
TARGET = ROOT / "build" / "layout" / "sense_slice.gds"

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

cell = gdstk.Cell("sense_slice")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def box(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(level, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))


def column(index):
    return AXIS + PITCH * (index - 7)


def spacing(length):
    """Node to gate distance for a gate of this length, on the 5 nm grid.

    The poly of a long gate runs past the taller active of its neighbour node, so it keeps
    Gat.d (0.07 um) from that active as well as the contact rules.
    """
    return max(PITCH, math.ceil((length / 2 + 0.15 + 0.07) / 0.005 - 1e-6) * 0.005)


def column_pitch():
    text = (ROOT / "scripts" / "type_column.py").read_text()
    match = re.search(r"^CELL_WIDTH_UM = ([0-9.]+)", text, re.MULTILINE)
    if match is None:
        raise SystemExit("scripts/type_column.py gives no CELL_WIDTH_UM")
    pitch = float(match.group(1))
    if 2 * pitch < WIDTH:
        raise SystemExit(f"a {WIDTH:g} um slice does not fit two columns at a {pitch:g} um cell pitch")
    return pitch


def device_sizes():
    sizes = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"(x\w+)\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", line)
        if match:
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return sizes


SIZES = device_sizes()


def size(name):
    if name not in SIZES:
        raise SystemExit(f"cells/sense_slice.spice has no device {name} with w and l")
    return SIZES[name]


# drawing functions

def via(level, x, y, lower="y", upper="y"):
    """A via from metal level to level + 1; each metal gets end caps along its own axis."""
    box(VIA[level], x, y, 0.19, 0.19)
    for metal, along in ((level, lower), (level + 1, upper)):
        side = 0.21 if metal == 1 else 0.20
        if along == "y":
            box(METAL[metal], x, y, side, 0.29)
        elif along == "x":
            box(METAL[metal], x, y, 0.29, side)


def pad(level, x, y):
    """A metal island between two vias, long enough for the minimum area rule."""
    box(METAL[level], x, y, 0.20, 0.75)


def wire(level, x0, y0, x1, y1, width=0.20):
    if x0 == x1:
        rect(METAL[level], x0 - width / 2, min(y0, y1), x0 + width / 2, max(y0, y1))
    else:
        rect(METAL[level], min(x0, x1), y0 - width / 2, max(x0, x1), y0 + width / 2)


def contacts_along(x, y0, y1):
    """Contacts stacked in y on active between y0 and y1, with their metal1."""
    count = max(1, int((y1 - y0 - 0.14 + 0.18) / 0.34 + 1e-6))
    span = count * 0.34 - 0.18
    first = (y0 + y1) / 2 - span / 2
    for n in range(count):
        box(CONT, x, first + n * 0.34 + 0.08, 0.16, 0.16)
    return first - 0.05, first + span + 0.05


def gate_pad(x, y):
    box(GATPOLY, x, y, 0.30, 0.30)
    box(CONT, x, y, 0.16, 0.16)
    box(METAL[1], x, y, 0.29, 0.32)
    via(1, x, y)


def tap_rail(kind, y, x0, x1):
    """A tap strip under a full-width metal1 rail: kind 'n' sits in a well, 'p' in the substrate."""
    rect(ACTIV, x0, y - 0.15, x1, y + 0.15)
    if kind == "p":
        rect(PSD, x0 - 0.03, y - 0.18, x1 + 0.03, y + 0.18)
    count = int((x1 - x0 - 0.14 + 0.18) / 0.34)
    start = (x0 + x1) / 2 - (count * 0.34 - 0.18) / 2
    for n in range(count):
        box(CONT, start + n * 0.34 + 0.08, y, 0.16, 0.16)
    rect(METAL[1], 0.0, y - 0.105, WIDTH, y + 0.105)


def rail_stack(x, y):
    """Metal1 rail up to a metal4 spine; the metal3 island runs inward, clear of the tracks."""
    via(1, x, y)
    via(2, x, y)
    pad(2, x, y)
    via(3, x, y, "x", "y")
    inward = 1 if x < AXIS else -1
    rect(METAL[3], x - inward * 0.145, y - 0.10, x + inward * 0.605, y + 0.10)


# stages: a pmos chain over an nmos chain on one column grid

class Stage:
    """Chains are lists alternating node and gate entries, from the first column.

    A node is (net, route): route is 'u' or 'd' (a stub to the channel above or below),
    'ud' (both), 'r' (the tap rail), '-' (none), 'j' (joined with the chain opposite only).
    A gate is (device, net, pad): pad is 'u' or 'd'.
    """

    def __init__(self, name, well, first, pmos, nmos, nfirst=None, straps=(), pseg=None, nseg=None, gap=0.62):
        self.name, self.well, self.gap = name, well, gap
        nfirst = first if nfirst is None else nfirst
        self.pseg = pseg if pseg is not None else ([(first, pmos)] if pmos else [])
        self.nseg = nseg if nseg is not None else [(nfirst, nmos)]
        self.pmos = bool(self.pseg)
        self.straps = straps
        self.stubs = {"u": [], "d": []}
        self.columns = self.positions()

    def positions(self):
        """x of every column, spread outward from the axis where a gate is long."""
        gaps = [PITCH] * 14
        for first, chain in self.pseg + self.nseg:
            for index, entry in enumerate(chain):
                if index % 2:
                    col = first + index
                    for gap in (col - 1, col):
                        gaps[gap] = max(gaps[gap], spacing(size(entry[0])[1]))
        xs = {7: AXIS}
        for col in range(8, 15):
            xs[col] = xs[col - 1] + gaps[col - 1]
        for col in range(6, -1, -1):
            xs[col] = xs[col + 1] - gaps[col]
        return xs

    def x(self, col):
        return self.columns[col]

    @staticmethod
    def gate_width(entry):
        return size(entry[0])[0] * (entry[3] if len(entry) > 3 else 1.0)

    def widths(self, chain):
        return [self.gate_width(entry) for entry in chain[1::2]]

    def widest(self, segments):
        return max(max(self.widths(chain)) for _, chain in segments)

    def place(self, bottom):
        self.bottom = bottom
        wn = self.widest(self.nseg)
        self.ptap = bottom + 0.18
        self.yn0 = bottom + 0.955
        self.yn1 = self.yn0 + wn
        if self.pmos:
            wp = self.widest(self.pseg)
            self.yp0 = self.yn1 + self.gap
            self.yp1 = self.yp0 + wp
            self.ntap = self.yp1 + 0.775
            self.top = self.yp1 + 1.17
        else:
            self.top = self.yn1 + 0.70
        return self.top

    def draw(self):
        tap_rail("p", self.ptap, 0.2, WIDTH - 0.2)
        rail_stack(column(0), self.ptap)
        nodes_n, nodes_p = {}, {}
        for first, chain in self.nseg:
            nodes_n.update(self.chain(chain, first, "n"))
        for first, chain in self.pseg:
            nodes_p.update(self.chain(chain, first, "p"))
        if self.pmos:
            x0 = self.x(min(first for first, _ in self.pseg)) - 0.15 - 0.31
            x1 = self.x(max(first + len(chain) - 1 for first, chain in self.pseg)) + 0.15 + 0.31

            # a well that would end within half the well space of the slice edge runs out to it
            x0 = 0.0 if x0 < 0.31 else x0
            x1 = WIDTH if x1 > WIDTH - 0.31 else x1
            rect(NWELL, x0, self.yp0 - 0.31, x1, self.top)
            rect(PSD, x0 + 0.13, self.yp0 - 0.30, x1 - 0.13, self.yp1 + 0.30)
            tap_rail("n", self.ntap, x0 + 0.24, x1 - 0.24)
            rail_stack(column(14), self.ntap)
        self.gates()
        self.nodes(nodes_p, nodes_n)

    def chain(self, entries, first, kind):
        """Active, contacts and node metal of one chain; returns {column: (net, route, y)}."""
        widths = self.widths(entries)
        nodes = {}
        for index, entry in enumerate(entries):
            col = first + index
            x = self.x(col)
            if index % 2:
                width = widths[index // 2]
                y0, y1 = (self.yp0, self.yp0 + width) if kind == "p" else (self.yn1 - width, self.yn1)
                rect(ACTIV, self.x(col - 1) + 0.15, y0, self.x(col + 1) - 0.15, y1)
                continue
            beside = [widths[k] for k in (index // 2 - 1, index // 2) if 0 <= k < len(widths)]
            height = max([0.30] + beside)
            y0, y1 = (self.yp0, self.yp0 + height) if kind == "p" else (self.yn1 - height, self.yn1)
            rect(ACTIV, x - 0.15, y0, x + 0.15, y1)
            m0, m1 = contacts_along(x, y0, y1)
            if m1 - m0 < 0.45:
                if kind == "p":
                    m0 = m1 - 0.45
                else:
                    m1 = m0 + 0.45
            rect(METAL[1], x - 0.105, m0, x + 0.105, m1)
            net, route = entry
            nodes[col] = (net, route, (y0 + y1) / 2)
            if route != "-":
                via(1, x, (y0 + y1) / 2)
        return nodes

    def gates(self):
        pgates = {first + i: e for first, chain in self.pseg for i, e in enumerate(chain) if i % 2}
        ngates = {first + i: e for first, chain in self.nseg for i, e in enumerate(chain) if i % 2}
        for col in sorted(set(pgates) | set(ngates)):
            x = self.x(col)
            p, n = pgates.get(col), ngates.get(col)
            if p and n and p[1] == n[1]:
                if size(p[0])[1] != size(n[0])[1]:
                    raise SystemExit(f"{self.name}: {p[0]} and {n[0]} share a poly but differ in l")
                wn, wp = self.gate_width(n), self.gate_width(p)
                low, high = self.yn1 - wn - 0.18, self.yp0 + wp + 0.18
                self.poly_and_pad(x, low, high, p[2], p[1], size(p[0])[1])
                continue
            if p:
                wp = self.gate_width(p)
                self.poly_and_pad(x, self.yp0 - 0.18, self.yp0 + wp + 0.18, "u", p[1], size(p[0])[1])
            if n:
                wn = self.gate_width(n)
                pad = n[2] if not self.pmos or n[2] == "r" else "d"
                self.poly_and_pad(x, self.yn1 - wn - 0.18, self.yn1 + 0.18, pad, n[1], size(n[0])[1])

    def poly_and_pad(self, x, low, high, pad, net, length):
        if pad == "g":
            rect(GATPOLY, x - length / 2, low, x + length / 2, high)
            y = self.middle()
            box(GATPOLY, x, y, 0.30, 0.30)
            box(CONT, x, y, 0.16, 0.16)
            box(METAL[1], x, y, 0.29, 0.32)
            return
        if pad in ("u", "r"):
            top = self.yp1 if self.pmos else self.yn1
            y = top + 0.33
            rect(GATPOLY, x - length / 2, low, x + length / 2, y)
        else:
            y = self.yn0 - 0.33
            rect(GATPOLY, x - length / 2, y, x + length / 2, high)
        if pad == "r":
            # a gate on the well rail takes metal1 straight to the tap rail
            box(GATPOLY, x, y, 0.30, 0.30)
            box(CONT, x, y, 0.16, 0.16)
            box(METAL[1], x, y, 0.29, 0.32)
            rect(METAL[1], x - 0.145, y, x + 0.145, self.ntap)
            return
        gate_pad(x, y)
        self.stubs[pad].append((net, x, y))

    def nodes(self, nodes_p, nodes_n):
        for col in sorted(set(nodes_p) | set(nodes_n)):
            x = self.x(col)
            p, n = nodes_p.get(col), nodes_n.get(col)
            if p and n and p[0] == n[0] and p[1] != "-" and n[1] != "-":
                wire(2, x, n[2] - 0.145, x, p[2] + 0.145)
            for entry, rail in ((p, "n"), (n, "p")):
                if not entry or entry[1] in ("-", "j"):
                    continue
                net, route, y = entry
                if route == "r":
                    rail_y = self.ntap if rail == "n" else self.ptap
                    via(1, x, rail_y)
                    wire(2, x, y, x, rail_y)
                    continue
                for way in route:
                    self.stubs[way].append((net, x, y))

    def middle(self):
        return (self.yn1 + self.yp0) / 2

    def strap(self, kind, left, right):
        y0 = (self.yp0 + 0.15) if kind == "p" else (self.yn1 - 0.15)
        rect(METAL[1], self.x(left) - 0.105, y0 - 0.105, self.x(right) + 0.105, y0 + 0.105)


def stage_list():
    return [
        Stage("s1", "vdd", 4,
              [("isob", "j"), ("xisoinvp", "iso", "u"), ("vdd", "r"), ("xpchnorpa", "pch", "u"),
               ("pchstack", "-"), ("xpchnorpb", "iso", "u"), ("pchb", "u")],
              [("isob", "d"), ("xisoinvn", "iso", "u"), ("vss", "r"), ("xpchnorna", "pch", "u"),
               ("pchb", "d"), ("xpchnornb", "iso", "u"), ("vss", "r")]),
        Stage("s2", "vdd", 4,
              [("rblen", "j"), ("xrblinvp", "rblenb", "u"), ("vdd", "r"), ("xrblnandpb", "isob", "u"),
               ("rblenb", "u"), ("xrblnandpa", "rblg", "u"), ("vdd", "r")],
              [("rblen", "d"), ("xrblinvn", "rblenb", "u"), ("vss", "r"), ("xrblnandnb", "isob", "u"),
               ("rblstack", "-"), ("xrblnandna", "rblg", "u"), ("rblenb", "d")]),
        Stage("s3", "vdd", 4,
              [("vdd", "r"), ("xrefnandpa", "refg", "u"), ("refenb", "d"), ("xrefnandpb", "isob", "u"),
               ("vdd", "r"), ("xrefinvp", "refenb", "u"), ("refen", "j")],
              [("refenb", "d"), ("xrefnandna", "refg", "u"), ("refstack", "-"), ("xrefnandnb", "isob", "u"),
               ("vss", "r"), ("xrefinvn", "refenb", "u"), ("refen", "d")]),
        Stage("s4", "vdd", 4,
              [("vdd", "r"), ("xpre", "pchb", "u"), ("rbl", "j"), ("xrblgp", "rblenb", "u"),
               ("net4", "j"), ("xrefgp", "refenb", "u"), ("vref", "j")],
              [("rbl", "j"), ("xrblgn", "rblen", "d"), ("net4", "j"), ("xrefgn", "refen", "d"), ("vref", "j")],
              nfirst=6),

        # latch switches, and the phase complements on the axis
        Stage("sw", "vvdd", 0, [], [],
              pseg=[(1, [("outb", "j"), ("xls1p", "ampb", "u"), ("inl", "j")]),
                    (5, [("azb", "j"), ("xazinvp", "az", "u"), ("vvdd", "r"), ("xampinvp", "amp", "u"),
                         ("ampb", "u")]),
                    (11, [("inr", "j"), ("xls2p", "ampb", "u"), ("out", "j")])],
              nseg=[(1, [("outb", "d"), ("xls1n", "amp", "d"), ("inl", "j")]),
                    (5, [("azb", "d"), ("xazinvn", "az", "u"), ("vss", "r"), ("xampinvn", "amp", "u"),
                         ("ampb", "j")]),
                    (11, [("inr", "j"), ("xls2n", "amp", "d"), ("out", "d")])]),

        # latch core, mirrored about the foot on the axis
        Stage("core", "vvdd", 0, [], [],
              pseg=[(1, [("inl", "-"), ("xaz1dp", "az", "u"), ("inl", "j"), ("xaz1p", "azb", "u"),
                         ("out", "u"), ("xinv1p", "inl", "g"), ("vvdd", "r"), ("xinv2p", "inr", "g"),
                         ("outb", "u"), ("xaz2p", "azb", "u"), ("inr", "j"), ("xaz2dp", "az", "u"),
                         ("inr", "-")])],
              nseg=[(1, [("inl", "-"), ("xaz1dn", "azb", "d"), ("inl", "j"), ("xaz1n", "az", "d"),
                         ("out", "d"), ("xinv1n", "inl", "u"), ("foot", "d"), ("xinv2n", "inr", "u"),
                         ("outb", "d"), ("xaz2n", "az", "d"), ("inr", "j"), ("xaz2dn", "azb", "d"),
                         ("inr", "-")])],
              straps=((1, 3), (11, 13)), gap=1.0),

        # output buffer and its twin, and the footer as two fingers around the axis
        Stage("buf", "vvdd", 0, [], [],
              pseg=[(1, [("sao", "j"), ("xsaop", "out", "u"), ("vvdd", "r")]),
                    (11, [("vvdd", "r"), ("xtwinp", "outb", "u"), ("twin", "j")])],
              nseg=[(1, [("sao", "j"), ("xsaon", "out", "u"), ("vss", "r")]),
                    (5, [("vss", "r"), ("xfoot", "vvdd", "r", 0.5), ("foot", "u"), ("xfoot", "vvdd", "r", 0.5),
                         ("vss", "r")]),
                    (11, [("vss", "r"), ("xtwinn", "outb", "u"), ("twin", "j")])]),
    ]


# channel tracks, bottom to top; nets in a tuple share one track height
CHANNELS = {
    "above s1": ["iso", "pch", "pchb"],
    "s1 s2": ["rblg", "rblenb", "isob", None, "pchb"],
    "s2 s3": ["refg", "isob", "refenb", "rblen", "rblenb"],
    "s3 s4": ["pchb", "rblenb", "refenb", "refen"],
    "s4 sw": ["ampb", "az", "amp", "rblen", "refen"],
    "sw core": ["az", "vss", "out", "outb", "vss", "azb", "amp"],
    "core buf": [("out", "foot", "outb"), "vss", "az", "azb"],
}

# vertical metal4 spines: net, column, the channels that it joins
SPINES = [
    ("pchb", 4, ["above s1", "s1 s2", "s3 s4"]),
    ("rblenb", 5, ["s1 s2", "s2 s3", "s3 s4"]),
    ("isob", 6, ["s1 s2", "s2 s3"]),
    ("refenb", 8, ["s2 s3", "s3 s4"]),
    ("rblen", 12, ["s2 s3", "s4 sw"]),
    ("refen", 13, ["s3 s4", "s4 sw"]),
    ("az", 7, ["s4 sw", "sw core", "core buf"]),
    ("azb", 5, ["sw core", "core buf"]),
    ("azb", 9, ["sw core", "core buf"]),
    ("amp", 6, ["s4 sw", "sw core"]),
    ("amp", 8, ["s4 sw", "sw core"]),
]

PORT_LABELS = {"iso": "above s1", "pch": "above s1", "rblg": "s1 s2", "refg": "s2 s3",
               "az": "s4 sw", "amp": "s4 sw"}


def stack(x, y, first, last):
    """Stacked vias from metal level first up to metal level last."""
    for level in range(first, last):
        via(level, x, y)
        if level + 1 < last:
            pad(level + 1, x, y)


def island(x, y, first):
    """Stacked vias from metal level first up to a metal5 island under TopVia1."""
    stack(x, y, first, 5)
    box(METAL[5], x, y, 0.62, 0.62)
    box(TOPVIA1, x, y, 0.42, 0.42)


def cap(name, left, bottom, strap, island_y):
    """A cap_cmim with its MIM from (left, bottom); its TopMetal1 reaches the island at (strap, island_y)."""
    width, length = size(name)
    top = bottom + length
    rect(METAL[5], left - 0.6, bottom - 0.6, left + width + 0.6, top + 0.6)
    rect(MIM, left, bottom, left + width, top)
    rect(TOPMETAL1, left, bottom, left + width, top)
    rect(TOPMETAL1, strap - 0.82, min(bottom, island_y - 0.63), strap + 0.82, max(top, island_y + 0.63))

    # vmim array as the kit's pcell spaces it
    columns = int((width - 0.72 + 0.84) / 1.26 + 1e-6)
    rows = int((length - 0.72 + 0.84) / 1.26 + 1e-6)
    for i in range(columns):
        for j in range(rows):
            x = left + (width - columns * 1.26 + 0.84) / 2 + 0.21 + 1.26 * i
            y = bottom + (length - rows * 1.26 + 0.84) / 2 + 0.21 + 1.26 * j
            box(VMIM, x, y, 0.42, 0.42)


def place(stages, base):
    """Stack the stages from base upward, each with its channel above; returns tracks, shields and height."""
    names = [stage.name for stage in stages]
    tracks, shields = {}, []
    y = base
    for stage in reversed(stages):
        top = stage.place(y)
        key = "above s1" if stage.name == "s1" else f"{names[names.index(stage.name) - 1]} {stage.name}"
        rows = CHANNELS[key]
        tracks[key] = {}
        for n, entry in enumerate(rows):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                if net == "vss":
                    shields.append(top + 0.25 + PITCH * n)
                elif net:
                    tracks[key][net] = top + 0.25 + PITCH * n
        y = top + 0.25 + PITCH * (len(rows) - 1) + 0.35
    return tracks, shields, y


def main():
    pitch = column_pitch()
    stages = stage_list()
    names = [stage.name for stage in stages]
    s4, switches, core, buf = stages[3], stages[4], stages[5], stages[6]

    # xc2 lies over the output buffer, so the buffer sits high enough for its plate to reach the out track
    c2_plate = size("xc2")[1] + 1.2
    base = max(0.0, c2_plate - 0.2 - (buf.place(0.0) + 0.25))
    tracks, shields, height = place(stages, base)

    for stage in stages:
        stage.draw()
        for left, right in stage.straps:
            stage.strap("p", left, right)
            stage.strap("n", left, right)

    # stubs into the channels, and the metal3 tracks
    spans = {}
    for number, stage in enumerate(stages):
        above = "above s1" if number == 0 else f"{names[number - 1]} {stage.name}"
        below = f"{stage.name} {names[number + 1]}" if number + 1 < len(stages) else None
        for way, key in (("u", above), ("d", below)):
            for net, x, y0 in stage.stubs[way]:
                if key is None or net not in tracks[key]:
                    raise SystemExit(f"{stage.name}: no track for {net} in channel '{key}'")
                y1 = tracks[key][net]
                wire(2, x, y0 + (0.145 if way == "d" else -0.145), x, y1 + (-0.145 if way == "d" else 0.145))
                via(2, x, y1, "y", "x")
                spans.setdefault((key, net), []).append(x)
    for net, col, keys in SPINES:
        x = column(col)
        ys = [tracks[key][net] for key in keys]
        wire(4, x, min(ys) - 0.145, x, max(ys) + 0.145)
        for key in keys:
            via(3, x, tracks[key][net], "x", "y")
            spans.setdefault((key, net), []).append(x)

    # vss shield tracks across the slice, tied to the vss spine
    for y in shields:
        rect(METAL[3], column(0) - 0.145, y - 0.10, column(14) + 0.145, y + 0.10)
        via(3, column(0), y, "x", "y")

    # inl and inr: metal1 to the inverter gates in the core gap, and a metal4 riser each from the core
    # gap to the switch-row gap; inl rises to its TopMetal1 in the switch gap, inr in the core gap
    left, right = switches.x(3), switches.x(11)
    wire(1, core.x(3), core.middle(), core.x(6), core.middle(), width=0.21)
    wire(1, core.x(8), core.middle(), core.x(11), core.middle(), width=0.21)
    for x in (left, right):
        wire(4, x, core.middle() - 0.145, x, switches.middle() + 0.145)
    stack(left, core.middle(), 1, 4)
    island(left, switches.middle(), 2)
    island(right, core.middle(), 1)
    stack(right, switches.middle(), 2, 4)

    # vss shields in the switch row between the risers and the phase inverters
    for col in (4, 10):
        via(1, switches.x(col), switches.ptap)
        wire(2, switches.x(col), switches.ptap, switches.x(col), switches.yp0)

    # xc1 over the input gates at the left, xc2 over the output buffer at the right. The plate of xc1
    # runs over the vss spine to keep 0.65 um from the rblen spine, whose fringe would couple onto net4.
    c1_left = 0.8
    c2_left = WIDTH - (column(0) + 0.1 + 0.07 + 0.6) - size("xc2")[0]
    if c1_left + size("xc1")[0] + 0.6 > column(12) - 0.1 - 0.5:
        raise SystemExit("xc1 comes too near the rblen spine")
    c1_bottom = s4.bottom + 0.6
    if c1_bottom + size("xc1")[1] + 0.6 > s4.top:
        raise SystemExit("xc1 is taller than the input gate row")
    cap("xc1", c1_left, c1_bottom, left, switches.middle())
    c2_bottom = tracks["core buf"]["out"] + 0.2 - c2_plate + 0.6
    cap("xc2", c2_left, c2_bottom, right, core.middle())

    # bottom plates: net4 rises in the input gate row, out from its track under the buffer's plate
    stack(s4.x(8), s4.middle(), 2, 5)
    out_y = tracks["core buf"]["out"]
    via(3, core.x(5), out_y, "x", "y")
    pad(4, core.x(5), out_y)
    via(4, core.x(5), out_y)

    for (key, net), xs in spans.items():
        yt = tracks[key][net]
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if high - low < 0.75:
            low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
        rect(METAL[3], low, yt - 0.10, high, yt + 0.10)

    # supply spines at the slice edges
    vdd_rails = [s.ntap for s in stages if s.pmos and s.well == "vdd"]
    vvdd_rails = [s.ntap for s in stages if s.pmos and s.well == "vvdd"]
    vss_rails = [s.ptap for s in stages]
    for rails, col in ((vdd_rails, 14), (vvdd_rails, 14), (vss_rails, 0)):
        wire(4, column(col), min(rails) - 0.145, column(col), max(rails) + 0.145)

    # port labels
    for net, key in PORT_LABELS.items():
        label(3, net, min(spans[(key, net)]), tracks[key][net])
    label(2, "rbl", s4.x(6), s4.middle())
    label(2, "vref", s4.x(10), s4.middle())
    label(2, "sao", buf.x(1), buf.middle())
    label(4, "vdd", column(14), vdd_rails[0])
    label(4, "vvdd", column(14), vvdd_rails[0])
    label(4, "vss", column(0), vss_rails[0])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(TARGET)
    print(f"sense_slice {WIDTH:g} x {height:.3f} um within two columns at a {pitch:g} um cell pitch: {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
