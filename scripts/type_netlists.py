#!/usr/bin/env python3
"""Types out cells/regfile_slice.spice and cells/regfile.spice from the blocks under cells/."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import type_column  # noqa: E402

ROWS = 64
BITS = 16
READ_ROWS = (0, 1, 5, 6, 7, 8, 31, 32, 62, 63)
WRITE_ROWS = READ_ROWS + (40,)
BUILT_ROWS = tuple(sorted(set(WRITE_ROWS)))
PHASE_SIGNALS = ("pch", "refg", "rblg", "az", "amp")
PHASE_SIGNALS_B = tuple(f"{signal}_b" for signal in PHASE_SIGNALS)


def group_lines(prefix, row):
    return [f"{prefix}{group}_{(row >> (2 * group)) & 3}" for group in range(3)]


def predecoders(kind, address, enable):
    lines = []
    for group in range(3):
        outputs = " ".join(f"{kind}p{group}_{k}" for k in range(4))
        lines.append(
            f"x{kind}pre{group} {address}{2 * group} {address}{2 * group + 1} {enable} "
            f"{outputs} vvdd vss wordline_predecoder"
        )
    return lines


def predecode_loads(kind, rows_built):
    lines = []
    for group in range(3):
        for k in range(4):
            built = sum(1 for row in rows_built if (row >> (2 * group)) & 3 == k)
            missing = 16 - built
            if missing:
                lines.append(
                    f"x{kind}load{group}_{k} {kind}p{group}_{k} vvdd vss predecode_load gates={missing}"
                )
    return lines


def header_lines(title):
    return [f"* {title}", "* typed out by scripts/type_netlists.py from the blocks under cells/; edit the script, not this file", ""]


def common_front(port_b=True):
    lines = [
        "* always-on control",
        "xsequencer clk pd rst_n ready wl_en clamp iso weak_on main_on discharge vdd vss wake_sequencer",
        "xheader weak_on main_on discharge vref vdd vvdd vss header",
        "xisolation_b iso_b iso vdd vss sg13g2_inv_2",
        "",
        "* accesses are refused while ready is low",
        "xre_gate re_ready re ready vvdd vss sg13g2_and2_1",
        "xwe_gate we_ready we ready vvdd vss sg13g2_and2_1",
        "",
        "* read enable latch, transparent while the clock is low, so the precharge phase is qualified at the clock edge",
        "xre_latch re_l re_ready ck vvdd vvdd vss sg13g2_dllrq_1",
        "",
        "* input registers",
        "xwe_register we_q ck we_ready vvdd vvdd vss sg13g2_dfrbpq_1",
    ] + [
        f"xra_register{k} raq{k} ck ra{k} vvdd vvdd vss sg13g2_dfrbpq_1" for k in range(6)
    ] + [
        f"xwa_register{k} waq{k} ck wa{k} vvdd vvdd vss sg13g2_dfrbpq_1" for k in range(6)
    ] + [
        "",
        "* phase generator",
        "xphase clk re_l we_q wl_en ck en_r en_w wfire pch refg rblg az amp le vvdd vss phase_generator",
        "",
        "* predecoders",
    ] + predecoders("r", "raq", "en_r") + predecoders("w", "waq", "en_w")
    if not port_b:
        return lines
    return lines + [
        "",
        "* port b: enable and address registers, gated by ready like port a's",
        "xre_gate_b re_ready_b re_b ready vvdd vss sg13g2_and2_1",
        "xre_latch_b re_l_b re_ready_b ck_b vvdd vvdd vss sg13g2_dllrq_1",
    ] + [
        f"xra_register_b{k} rbq{k} ck_b ra_b{k} vvdd vvdd vss sg13g2_dfrbpq_1" for k in range(6)
    ] + [
        "",
        "* port b: a copy of the phase generator with no write, its amplify tap and output latch window",
        "* timed again by the replica bitline",
        "xphase_b clk re_l_b vss wl_en ck_b en_r_b en_w_b wfire_b pch_b refg_b rblg_b az_b amp_chain_b le_chain_b "
        "vvdd vss phase_generator",
        "",
        "* port b: predecoders",
    ] + predecoders("b", "rbq", "en_r_b") + [
        "",
        "* port b: replica wordline, from a predecoder that passes en_r_b and a driver at the far end of the decoder",
        "xbpre_replica vvdd vvdd en_r_b replica_p0 replica_p1 replica_p2 replica_p3 vvdd vss wordline_predecoder",
        "xreplica_load replica_p3 vvdd vss predecode_load gates=13",
        "xrwl_replica replica_p3 replica_p3 replica_p3 clamp rwl_replica vvdd vss wordline_driver",
        "xrow_load_replica vss vss rwl_replica vdd vss row_load",
        "xreplica rwl_replica pch_b iso ck_b re_l_b amp_chain_b le_chain_b amp_b le_b vdd vvdd vss replica_bitline",
    ]


def load_subckts():
    return [
        ".subckt phase_load in vdd vss count=15",
        "* gate load of the sense slices that a bench does not build, one kit inv_1 input each",
        "xn vss in vss vss sg13_lv_nmos w={count*0.74u} l=0.13u",
        "xp vdd in vdd vdd sg13_lv_pmos w={count*1.12u} l=0.13u",
        ".ends phase_load",
        "",
    ]


def bit_lines(suffix, array_supply, gated_supply, read_rows=range(ROWS), write_rows=range(ROWS), column="column",
              built_rows=range(ROWS), port_b=True):
    wwl = " ".join(f"wwl{row}" if row in write_rows else "vss" for row in built_rows)
    rwl = " ".join(f"rwl{row}" if row in read_rows else "vss" for row in built_rows)
    rwl_b = " ".join(f"rwlb{row}" if row in read_rows and port_b else "vss" for row in built_rows)
    b = suffix
    lines = [
        f"xcolumn{b} {array_supply} vss wbl{b} wblb{b} rbl{b} rbl_b{b} {wwl} {rwl} {rwl_b} {column}",
        f"xwd_register{b} wdq{b} ck wd{b} {gated_supply} {gated_supply} vss sg13g2_dfrbpq_1",
        f"xwrite{b} wfire wdq{b} wbl{b} wblb{b} {gated_supply} vss write_driver",
        f"xsense{b} rbl{b} vref pch refg rblg az amp iso sao{b} {array_supply} {gated_supply} vss sense_slice",
        f"xoutput_latch{b} rdq{b} sao{b} le {gated_supply} vss sg13g2_dlhq_1",
        f"xoutput_iso{b} rd{b} rdq{b} iso_b {array_supply} vss sg13g2_and2_1",
    ]
    if not port_b:
        return lines
    return lines + [
        f"xsense_b{b} rbl_b{b} vref pch_b refg_b rblg_b az_b amp_b iso sao_b{b} {array_supply} {gated_supply} vss sense_slice",
        f"xoutput_latch_b{b} rdq_b{b} sao_b{b} le_b {gated_supply} vss sg13g2_dlhq_1",
        f"xoutput_iso_b{b} rd_b{b} rdq_b{b} iso_b {array_supply} vss sg13g2_and2_1",
    ]


def slice_netlist():
    lines = header_lines("critical slice: bit 15, farthest from the wordline drivers, with the whole periphery")
    lines += load_subckts()
    bitcell = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "bitcell.spice").read_text()
    lines += type_column.column_lines(bitcell, "column_slice", BUILT_ROWS) + [""]
    lines += slice_lines("regfile_slice", True) + [""]
    lines += ["* the same slice without port b, for the model bench's transistor read of port a"]
    lines += slice_lines("regfile_slice_port_a", False)
    return "\n".join(lines) + "\n"


def slice_lines(name, port_b):
    lines = []
    port_b_pins = " re_b " + " ".join(f"ra_b{k}" for k in range(6)) + " rd_b" if port_b else ""
    ports = "clk pd rst_n re " + " ".join(f"ra{k}" for k in range(6)) + " we " + " ".join(
        f"wa{k}" for k in range(6)) + " wd rd" + port_b_pins + " ready vref vdd vdd_col vss"
    lines.append(f".subckt {name} {ports}")
    lines.append("")
    lines += common_front(port_b)
    lines += predecode_loads("r", READ_ROWS) + predecode_loads("w", WRITE_ROWS)
    if port_b:
        lines += predecode_loads("b", READ_ROWS)
    lines.append("")
    lines.append("* row drivers of the rows that the benches select")
    lines.append("* the wordlines of every other row are tied to vss, where their off drivers hold them")
    for row in range(ROWS):
        if row in READ_ROWS:
            lines.append(f"xrwl{row} {' '.join(group_lines('rp', row))} clamp rwl{row} vvdd vss wordline_driver")
            if port_b:
                lines.append(f"xrwlb{row} {' '.join(group_lines('bp', row))} clamp rwlb{row} vvdd vss wordline_driver")
        if row in WRITE_ROWS:
            lines.append(f"xwwl{row} {' '.join(group_lines('wp', row))} clamp wwl{row} vvdd vss wordline_driver")
        if row in READ_ROWS or row in WRITE_ROWS:
            rwl = (f"rwl{row} rwlb{row}" if port_b else f"rwl{row} vss") if row in READ_ROWS else "vss vss"
            lines.append(f"xrow_load{row} wwl{row} {rwl} vdd vss row_load")
    lines.append("")
    lines.append("* critical bit")
    lines.append("* estimated rail resistance from the header mesh to one slice; the power bench reads the bit's gated current across it")
    lines.append("rrail_bit vvdd vvdd_bit 10")
    lines += bit_lines("", "vdd_col", "vvdd_bit", READ_ROWS, WRITE_ROWS, "column_slice", BUILT_ROWS, port_b)
    lines += [
        "",
        "* loads of the 15 bits that are not built",
    ]
    for signal in PHASE_SIGNALS + ("wfire", "le") + (PHASE_SIGNALS_B + ("le_b",) if port_b else ()):
        lines.append(f"xload_{signal} {signal} vvdd vss phase_load")
    lines.append("xload_ck ck vvdd vss phase_load count=15")
    if port_b:
        lines.append("* estimated gated capacitance of the 15 bits that are not built, 0.5 pF of it port b's slices and latches")
        lines.append("cperiphery_bits vvdd vss 1.5p")
    else:
        lines.append("* estimated gated capacitance of the 15 bits that are not built")
        lines.append("cperiphery_bits vvdd vss 1p")
    lines.append(f".ends {name}")
    return lines


def macro_netlist():
    lines = header_lines("whole macro, 64 words by 16 bits")
    ports = ("clk pd rst_n re " + " ".join(f"ra{k}" for k in range(6)) + " we " + " ".join(
        f"wa{k}" for k in range(6)) + " " + " ".join(f"wd{b}" for b in range(BITS)) + " " + " ".join(
        f"rd{b}" for b in range(BITS)) + " re_b " + " ".join(f"ra_b{k}" for k in range(6)) + " " + " ".join(
        f"rd_b{b}" for b in range(BITS)) + " ready vref vdd vss")
    lines.append(f".subckt regfile {ports}")
    lines.append("")
    lines += common_front()
    lines.append("")
    lines.append("* row drivers")
    for row in range(ROWS):
        lines.append(f"xrwl{row} {' '.join(group_lines('rp', row))} clamp rwl{row} vvdd vss wordline_driver")
        lines.append(f"xwwl{row} {' '.join(group_lines('wp', row))} clamp wwl{row} vvdd vss wordline_driver")
        lines.append(f"xrwlb{row} {' '.join(group_lines('bp', row))} clamp rwlb{row} vvdd vss wordline_driver")
    lines.append("")
    lines.append("* bits")
    for bit in range(BITS):
        lines += bit_lines(str(bit), "vdd", "vvdd")
    lines.append(".ends regfile")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="cells", help="folder to write into")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    (out / "regfile_slice.spice").write_text(slice_netlist())
    (out / "regfile.spice").write_text(macro_netlist())


if __name__ == "__main__":
    main()
