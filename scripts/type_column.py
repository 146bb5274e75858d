#!/usr/bin/env python3
"""Type out cells/column.spice: 64 bitcells with the estimated wire loads of one column, and the replica column."""

import pathlib
import re
import sys

ROWS = 64
SEGMENTS = 4
CELL_HEIGHT_UM = 2.5
# eight metal2 tracks across a 10T cell (vdd, rbl, vss, wbl, wblb, vss, rbl_b, vss) over its two read stacks
CELL_WIDTH_UM = 4.1

# estimated metal2 loads along the column
RBL_FF_PER_UM = 0.18
RBL_B_FF_PER_UM = 0.20
WRITE_BL_FF_PER_UM = 0.20
OHM_PER_UM = 0.5
# one grounded shield between the two lines
RBL_TO_WBL_FF = 1.0
RBL_B_TO_WBLB_FF = 1.0
# five tracks apart in the cell, and two quiet lines (vss, vdd) from the next column's rbl
RBL_TO_RBL_B_FF = 0.1

# stacks of the replica column whose data gate is tied on
REPLICA_FIRED = 2

# estimated wordline load across 16 cells
WORDLINE_FF_PER_UM = 0.20


def device_width_um(bitcell: str, name: str) -> float:
    match = re.search(rf"^{name}\s.*?\bw=([0-9.]+)u", bitcell, re.MULTILINE)
    if match is None:
        raise SystemExit(f"bitcell has no device {name} with a width in um")
    return float(match.group(1))


def segment_rows(segment):
    return range(segment * ROWS // SEGMENTS, (segment + 1) * ROWS // SEGMENTS)


def idle_counts(built_rows):
    """Rows of each bitline segment that are not built, which a column holds as one lumped cell."""
    counts = {segment: sum(1 for row in segment_rows(segment) if row not in built_rows) for segment in range(SEGMENTS)}
    return {segment: count for segment, count in counts.items() if count}


def column_netlist(bitcell: str) -> str:
    lines = ["* typed by scripts/type_column.py, do not edit", ""]
    lines += column_lines(bitcell, "column", range(ROWS))
    lines += [""] + row_load_lines(bitcell)
    lines += [""] + replica_netlist(bitcell)
    lines += [""] + lumped_cell_lines(bitcell)
    return "\n".join(lines) + "\n"


def column_lines(bitcell, name, built_rows):
    """One column's wire loads and cells. Rows not in built_rows hold 0 with their wordlines off, and
    stand as one lumped cell a segment, which carries the same devices with m set to their count."""
    built = sorted(built_rows)
    length_um = ROWS * CELL_HEIGHT_UM
    rows_per_segment = ROWS // SEGMENTS
    rbl_segment_ff = RBL_FF_PER_UM * length_um / SEGMENTS
    rbl_b_segment_ff = RBL_B_FF_PER_UM * length_um / SEGMENTS
    write_segment_ff = WRITE_BL_FF_PER_UM * length_um / SEGMENTS
    segment_ohm = OHM_PER_UM * length_um / SEGMENTS
    coupling_segment_ff = RBL_TO_WBL_FF / SEGMENTS
    coupling_b_segment_ff = RBL_B_TO_WBLB_FF / SEGMENTS
    read_coupling_segment_ff = RBL_TO_RBL_B_FF / SEGMENTS

    # supply and bitlines lead the ports: ngspice 45 reads an instance node from
    # the 100th terminal on as a parameter when its name matches one (vdd), and
    # the node it makes of it floats
    title = "64 cells on two read bitlines and one write bitline pair"
    if len(built) < ROWS:
        title = f"the column with rows {', '.join(map(str, built))} built, and the other rows lumped"
    lines = [
        f"* {title}",
        "",
        f".subckt {name} vdd vss wbl wblb rbl rbl_b "
        + " ".join(f"wwl{row}" for row in built) + " "
        + " ".join(f"rwl{row}" for row in built) + " "
        + " ".join(f"rwlb{row}" for row in built),
        "",
        f"* bitline segments, {length_um:g} um of column at a {CELL_HEIGHT_UM:g} um cell pitch",
    ]
    for net in ("rbl", "rbl_b", "wbl", "wblb"):
        previous = net
        for segment in range(SEGMENTS):
            node = f"{net}_{segment}"
            lines.append(f"r{node} {previous} {node} {segment_ohm:g}  $ estimated wire load")
            previous = node

    lines += [
        "",
        "* segment capacitance",
        f"* rbl runs beside a grounded shield, so {RBL_FF_PER_UM:g} fF/um is to ground and only "
        f"{RBL_TO_WBL_FF:g} fF in all reaches wbl (about 10 fF without the shield)",
        f"* rbl_b has a grounded shield on each side, so only {RBL_B_TO_WBLB_FF:g} fF reaches wblb, and "
        f"{RBL_TO_RBL_B_FF:g} fF reaches rbl, which also stands for the next column's rbl_b",
    ]
    for segment in range(SEGMENTS):
        lines.append(f"crbl_{segment} rbl_{segment} vss {rbl_segment_ff:g}f  $ estimated wire load")
        lines.append(f"crbl_b_{segment} rbl_b_{segment} vss {rbl_b_segment_ff:g}f  $ estimated wire load")
        lines.append(f"cwbl_{segment} wbl_{segment} vss {write_segment_ff:g}f  $ estimated wire load")
        lines.append(f"cwblb_{segment} wblb_{segment} vss {write_segment_ff:g}f  $ estimated wire load")
        lines.append(f"ccouple_{segment} rbl_{segment} wbl_{segment} {coupling_segment_ff:g}f  $ estimated wire load")
        lines.append(f"ccouple_b_{segment} rbl_b_{segment} wblb_{segment} {coupling_b_segment_ff:g}f  $ estimated wire load")
        lines.append(f"cread_{segment} rbl_{segment} rbl_b_{segment} {read_coupling_segment_ff:g}f  $ estimated wire load")

    lines += ["", "* cells, row 0 at the sense end"]
    for row in built:
        segment = row // rows_per_segment
        lines.append(
            f"xcell{row} wwl{row} rwl{row} rwlb{row} wbl_{segment} wblb_{segment} rbl_{segment} rbl_b_{segment} vdd vss bitcell"
        )
    for segment, idle in idle_counts(built).items():
        lines.append(
            f"xidle{segment} vss vss vss wbl_{segment} wblb_{segment} rbl_{segment} rbl_b_{segment} vdd vss "
            f"bitcell_lumped count={idle}"
        )
    lines += [".ends"]
    return lines


def row_load_lines(bitcell):
    write_access_um = device_width_um(bitcell, "xwq")
    read_access_um = device_width_um(bitcell, "xra")
    read_access_b_um = device_width_um(bitcell, "xrab")
    wordline_ff = WORDLINE_FF_PER_UM * 16 * CELL_WIDTH_UM
    return [
        "* lumps the 15 other cells of a row on its three wordlines",
        ".subckt row_load wwl rwl rwl_b vdd vss",
        f"xwrite_high vdd wwl vdd vss sg13_lv_nmos w={15 * write_access_um:g}u l=0.13u"
        "  $ 15 access devices on the high side",
        f"xwrite_low vss wwl vss vss sg13_lv_nmos w={15 * write_access_um:g}u l=0.13u"
        "  $ 15 access devices on the low side",
        f"xread vss rwl vss vss sg13_lv_nmos w={15 * read_access_um:g}u l=0.13u"
        "  $ 15 read access devices, channel inverted",
        f"xread_b vss rwl_b vss vss sg13_lv_nmos w={15 * read_access_b_um:g}u l=0.13u"
        "  $ 15 read access devices of port b",
        f"cwwl wwl vss {wordline_ff:g}f  $ estimated wire load, 16 cells at {CELL_WIDTH_UM:g} um",
        f"crwl rwl vss {wordline_ff:g}f  $ estimated wire load, 16 cells at {CELL_WIDTH_UM:g} um",
        f"crwl_b rwl_b vss {wordline_ff:g}f  $ estimated wire load, 16 cells at {CELL_WIDTH_UM:g} um",
        ".ends",
    ]


def lumped_cell_lines(bitcell):
    """The bitcell with every device repeated count times through the kit's m, for cells that hold the same data."""
    body = bitcell.split(".subckt bitcell", 1)[1].split(".ends", 1)[0].splitlines()
    ports = body[0].split()
    devices = [line.split("$")[0].split(";")[0].rstrip() for line in body[1:] if line.startswith("x")]
    if not devices:
        raise SystemExit("bitcell has no devices")
    return [
        "* count cells with the same data and wordlines, as one instance",
        f".subckt bitcell_lumped {' '.join(ports)} count=1",
    ] + [f"{device} m={{count}}" for device in devices] + [".ends"]


def replica_netlist(bitcell):
    """Port b's read stacks on a bitline with a real column's load, the farthest few fired by the replica wordline."""
    length_um = ROWS * CELL_HEIGHT_UM
    segment_ff = (RBL_B_FF_PER_UM * length_um + RBL_B_TO_WBLB_FF) / SEGMENTS
    segment_ohm = OHM_PER_UM * length_um / SEGMENTS
    access_um = device_width_um(bitcell, "xrab")
    data_um = device_width_um(bitcell, "xrbb")
    lines = [
        f"* replica column: the {REPLICA_FIRED} farthest stacks fire from rwl, the others keep their wordline gate off and leak "
        "as cells holding 0",
        ".subckt replica_column rbl rwl vdd vss",
    ]
    previous = "rbl"
    for segment in range(SEGMENTS):
        lines.append(f"rrbl_{segment} {previous} rbl_{segment} {segment_ohm:g}  $ estimated wire load")
        previous = f"rbl_{segment}"
    for segment in range(SEGMENTS):
        lines.append(f"crbl_{segment} rbl_{segment} vss {segment_ff:g}f  $ estimated wire load, a column's rbl_b with its coupling")
    # the stacks of a segment that share their gates are one instance each, through the kit's m
    for segment in range(SEGMENTS):
        rows = segment_rows(segment)
        fired = sum(1 for row in rows if row >= ROWS - REPLICA_FIRED)
        for name, gate, count in (("leak", "vss", len(rows) - fired), ("fire", "rwl", fired)):
            if count:
                lines.append(f"x{name}_access{segment} rbl_{segment} {gate} {name}_stack{segment} vss sg13_lv_nmos "
                             f"w={access_um:g}u l=0.13u m={count}")
                lines.append(f"x{name}_data{segment} {name}_stack{segment} vdd vss vss sg13_lv_nmos "
                             f"w={data_um:g}u l=0.13u m={count}")
    lines.append(".ends")
    return lines


def main() -> int:
    cells = pathlib.Path(__file__).resolve().parent.parent / "cells"
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else cells / "column.spice"
    target.write_text(column_netlist((cells / "bitcell.spice").read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
