#!/usr/bin/env bash
# Maps rtl/wake_sequencer.sv to SG13G2 standard cells and writes the
# gate-level Verilog and its transistor-level SPICE subcircuit under build/rtl.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
stdcell="${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
liberty="$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
out="$root/build/rtl"
mkdir -p "$out"

yosys -q -l "$out/wake_sequencer.yosys.log" -p "
read_liberty -lib $liberty
read_verilog -sv $root/rtl/wake_sequencer.sv
synth -top wake_sequencer -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/wake_sequencer.v
"

python3 "$root/scripts/verilog_to_spice.py" \
    --top wake_sequencer \
    --cells "$stdcell/spice/sg13g2_stdcell.spice" \
    --ports "clk pd rst_n ready wl_en clamp iso weak_on main_on discharge" \
    "$out/wake_sequencer.v" "$out/wake_sequencer.spice"
