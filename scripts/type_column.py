#!/usr/bin/env python3
"""Type out cells/column.spice: 64 bitcells with the estimated wire loads of one column."""

import pathlib
import re
import sys

ROWS = 64
SEGMENTS = 4
CELL_HEIGHT_UM = 2.5
CELL_WIDTH_UM = 3.3

# estimated metal2 loads along the column
RBL_FF_PER_UM = 0.18
WRITE_BL_FF_PER_UM = 0.20
OHM_PER_UM = 0.5
RBL_TO_WBL_FF = 1.0

# estimated wordline load across 16 cells
WORDLINE_FF_PER_UM = 0.20


def device_width_um(bitcell: str, name: str) -> float:
    match = re.search(rf"^{name}\s.*?\bw=([0-9.]+)u", bitcell, re.MULTILINE)
    if match is None:
        raise SystemExit(f"bitcell has no device {name} with a width in um")
    return float(match.group(1))


def column_netlist(bitcell: str) -> str:
    write_access_um = device_width_um(bitcell, "xwq")
    read_access_um = device_width_um(bitcell, "xra")
    length_um = ROWS * CELL_HEIGHT_UM
    rows_per_segment = ROWS // SEGMENTS
    rbl_segment_ff = RBL_FF_PER_UM * length_um / SEGMENTS
    write_segment_ff = WRITE_BL_FF_PER_UM * length_um / SEGMENTS
    segment_ohm = OHM_PER_UM * length_um / SEGMENTS
    coupling_segment_ff = RBL_TO_WBL_FF / SEGMENTS
    wordline_ff = WORDLINE_FF_PER_UM * 16 * CELL_WIDTH_UM

    # supply and bitlines lead the ports: ngspice 45 reads an instance node from
    # the 100th terminal on as a parameter when its name matches one (vdd), and
    # the node it makes of it floats
    lines = [
        "* typed by scripts/type_column.py, do not edit",
        "",
        "* 64 cells on one read bitline and one write bitline pair",
        "",
        ".subckt column vdd vss wbl wblb rbl "
        + " ".join(f"wwl{row}" for row in range(ROWS)) + " "
        + " ".join(f"rwl{row}" for row in range(ROWS)),
        "",
        f"* bitline segments, {length_um:g} um of column at a {CELL_HEIGHT_UM:g} um cell pitch",
    ]
    for net in ("rbl", "wbl", "wblb"):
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
    ]
    for segment in range(SEGMENTS):
        lines.append(f"crbl_{segment} rbl_{segment} vss {rbl_segment_ff:g}f  $ estimated wire load")
        lines.append(f"cwbl_{segment} wbl_{segment} vss {write_segment_ff:g}f  $ estimated wire load")
        lines.append(f"cwblb_{segment} wblb_{segment} vss {write_segment_ff:g}f  $ estimated wire load")
        lines.append(f"ccouple_{segment} rbl_{segment} wbl_{segment} {coupling_segment_ff:g}f  $ estimated wire load")

    lines += ["", "* cells, row 0 at the sense end"]
    for row in range(ROWS):
        segment = row // rows_per_segment
        lines.append(
            f"xcell{row} wwl{row} rwl{row} wbl_{segment} wblb_{segment} rbl_{segment} vdd vss bitcell"
        )
    lines += [".ends", ""]

    lines += [
        "* lumps the 15 other cells of a row on its two wordlines",
        ".subckt row_load wwl rwl vdd vss",
        f"xwrite_high vdd wwl vdd vss sg13_lv_nmos w={15 * write_access_um:g}u l=0.13u"
        "  $ 15 access devices on the high side",
        f"xwrite_low vss wwl vss vss sg13_lv_nmos w={15 * write_access_um:g}u l=0.13u"
        "  $ 15 access devices on the low side",
        f"xread vss rwl vss vss sg13_lv_nmos w={15 * read_access_um:g}u l=0.13u"
        "  $ 15 read access devices, channel inverted",
        f"cwwl wwl vss {wordline_ff:g}f  $ estimated wire load, 16 cells at {CELL_WIDTH_UM:g} um",
        f"crwl rwl vss {wordline_ff:g}f  $ estimated wire load, 16 cells at {CELL_WIDTH_UM:g} um",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main() -> int:
    cells = pathlib.Path(__file__).resolve().parent.parent / "cells"
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else cells / "column.spice"
    target.write_text(column_netlist((cells / "bitcell.spice").read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
