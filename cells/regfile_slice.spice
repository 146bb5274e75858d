* critical slice: bit 15, farthest from the wordline drivers, with the whole periphery
* typed out by scripts/type_netlists.py from the blocks under cells/; edit the script, not this file

.subckt phase_load in vdd vss count=15
* gate load of the sense slices that a bench does not build, one kit inv_1 input each
xn vss in vss vss sg13_lv_nmos w={count*0.74u} l=0.13u
xp vdd in vdd vdd sg13_lv_pmos w={count*1.12u} l=0.13u
.ends phase_load

.subckt regfile_slice clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd rd ready vref vdd vdd_col vss

* always-on control
xsequencer clk pd rst_n ready wl_en clamp iso weak_on main_on discharge vdd vss wake_sequencer
xheader weak_on main_on discharge vref vdd vvdd vss header
xisolation_b iso_b iso vdd vss sg13g2_inv_2

* accesses are refused while ready is low
xre_gate re_ready re ready vvdd vss sg13g2_and2_1
xwe_gate we_ready we ready vvdd vss sg13g2_and2_1

* read enable latch, transparent while the clock is low, so the precharge phase is qualified at the clock edge
xre_latch re_l re_ready ck vvdd vvdd vss sg13g2_dllrq_1

* input registers
xwe_register we_q ck we_ready vvdd vvdd vss sg13g2_dfrbpq_1
xra_register0 raq0 ck ra0 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register1 raq1 ck ra1 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register2 raq2 ck ra2 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register3 raq3 ck ra3 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register4 raq4 ck ra4 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register5 raq5 ck ra5 vvdd vvdd vss sg13g2_dfrbpq_1
xwa_register0 waq0 ck wa0 vvdd vvdd vss sg13g2_dfrbpq_1
xwa_register1 waq1 ck wa1 vvdd vvdd vss sg13g2_dfrbpq_1
xwa_register2 waq2 ck wa2 vvdd vvdd vss sg13g2_dfrbpq_1
xwa_register3 waq3 ck wa3 vvdd vvdd vss sg13g2_dfrbpq_1
xwa_register4 waq4 ck wa4 vvdd vvdd vss sg13g2_dfrbpq_1
xwa_register5 waq5 ck wa5 vvdd vvdd vss sg13g2_dfrbpq_1

* phase generator
xphase clk re_l we_q wl_en ck en_r en_w wfire pch refg rblg az amp le vvdd vss phase_generator

* predecoders
xrpre0 raq0 raq1 en_r rp0_0 rp0_1 rp0_2 rp0_3 vvdd vss wordline_predecoder
xrpre1 raq2 raq3 en_r rp1_0 rp1_1 rp1_2 rp1_3 vvdd vss wordline_predecoder
xrpre2 raq4 raq5 en_r rp2_0 rp2_1 rp2_2 rp2_3 vvdd vss wordline_predecoder
xwpre0 waq0 waq1 en_w wp0_0 wp0_1 wp0_2 wp0_3 vvdd vss wordline_predecoder
xwpre1 waq2 waq3 en_w wp1_0 wp1_1 wp1_2 wp1_3 vvdd vss wordline_predecoder
xwpre2 waq4 waq5 en_w wp2_0 wp2_1 wp2_2 wp2_3 vvdd vss wordline_predecoder
xrload0_0 rp0_0 vvdd vss predecode_load gates=13
xrload0_1 rp0_1 vvdd vss predecode_load gates=14
xrload0_2 rp0_2 vvdd vss predecode_load gates=14
xrload0_3 rp0_3 vvdd vss predecode_load gates=13
xrload1_0 rp1_0 vvdd vss predecode_load gates=13
xrload1_1 rp1_1 vvdd vss predecode_load gates=13
xrload1_2 rp1_2 vvdd vss predecode_load gates=15
xrload1_3 rp1_3 vvdd vss predecode_load gates=13
xrload2_0 rp2_0 vvdd vss predecode_load gates=10
xrload2_1 rp2_1 vvdd vss predecode_load gates=15
xrload2_2 rp2_2 vvdd vss predecode_load gates=15
xrload2_3 rp2_3 vvdd vss predecode_load gates=14
xwload0_0 wp0_0 vvdd vss predecode_load gates=12
xwload0_1 wp0_1 vvdd vss predecode_load gates=14
xwload0_2 wp0_2 vvdd vss predecode_load gates=14
xwload0_3 wp0_3 vvdd vss predecode_load gates=13
xwload1_0 wp1_0 vvdd vss predecode_load gates=13
xwload1_1 wp1_1 vvdd vss predecode_load gates=13
xwload1_2 wp1_2 vvdd vss predecode_load gates=14
xwload1_3 wp1_3 vvdd vss predecode_load gates=13
xwload2_0 wp2_0 vvdd vss predecode_load gates=10
xwload2_1 wp2_1 vvdd vss predecode_load gates=15
xwload2_2 wp2_2 vvdd vss predecode_load gates=14
xwload2_3 wp2_3 vvdd vss predecode_load gates=14

* row drivers of the rows that the benches select
* the wordlines of every other row are tied to vss, where their off drivers hold them
xrwl0 rp0_0 rp1_0 rp2_0 clamp rwl0 vvdd vss wordline_driver
xwwl0 wp0_0 wp1_0 wp2_0 clamp wwl0 vvdd vss wordline_driver
xrow_load0 wwl0 rwl0 vdd vss row_load
xrwl1 rp0_1 rp1_0 rp2_0 clamp rwl1 vvdd vss wordline_driver
xwwl1 wp0_1 wp1_0 wp2_0 clamp wwl1 vvdd vss wordline_driver
xrow_load1 wwl1 rwl1 vdd vss row_load
xrwl5 rp0_1 rp1_1 rp2_0 clamp rwl5 vvdd vss wordline_driver
xwwl5 wp0_1 wp1_1 wp2_0 clamp wwl5 vvdd vss wordline_driver
xrow_load5 wwl5 rwl5 vdd vss row_load
xrwl6 rp0_2 rp1_1 rp2_0 clamp rwl6 vvdd vss wordline_driver
xwwl6 wp0_2 wp1_1 wp2_0 clamp wwl6 vvdd vss wordline_driver
xrow_load6 wwl6 rwl6 vdd vss row_load
xrwl7 rp0_3 rp1_1 rp2_0 clamp rwl7 vvdd vss wordline_driver
xwwl7 wp0_3 wp1_1 wp2_0 clamp wwl7 vvdd vss wordline_driver
xrow_load7 wwl7 rwl7 vdd vss row_load
xrwl8 rp0_0 rp1_2 rp2_0 clamp rwl8 vvdd vss wordline_driver
xwwl8 wp0_0 wp1_2 wp2_0 clamp wwl8 vvdd vss wordline_driver
xrow_load8 wwl8 rwl8 vdd vss row_load
xrwl31 rp0_3 rp1_3 rp2_1 clamp rwl31 vvdd vss wordline_driver
xwwl31 wp0_3 wp1_3 wp2_1 clamp wwl31 vvdd vss wordline_driver
xrow_load31 wwl31 rwl31 vdd vss row_load
xrwl32 rp0_0 rp1_0 rp2_2 clamp rwl32 vvdd vss wordline_driver
xwwl32 wp0_0 wp1_0 wp2_2 clamp wwl32 vvdd vss wordline_driver
xrow_load32 wwl32 rwl32 vdd vss row_load
xwwl40 wp0_0 wp1_2 wp2_2 clamp wwl40 vvdd vss wordline_driver
xrow_load40 wwl40 vss vdd vss row_load
xrwl62 rp0_2 rp1_3 rp2_3 clamp rwl62 vvdd vss wordline_driver
xwwl62 wp0_2 wp1_3 wp2_3 clamp wwl62 vvdd vss wordline_driver
xrow_load62 wwl62 rwl62 vdd vss row_load
xrwl63 rp0_3 rp1_3 rp2_3 clamp rwl63 vvdd vss wordline_driver
xwwl63 wp0_3 wp1_3 wp2_3 clamp wwl63 vvdd vss wordline_driver
xrow_load63 wwl63 rwl63 vdd vss row_load

* critical bit
* estimated rail resistance from the header mesh to one slice; the power bench reads the bit's gated current across it
rrail_bit vvdd vvdd_bit 10
xcolumn vdd_col vss wbl wblb rbl wwl0 wwl1 vss vss vss wwl5 wwl6 wwl7 wwl8 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wwl31 wwl32 vss vss vss vss vss vss vss wwl40 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wwl62 wwl63 rwl0 rwl1 vss vss vss rwl5 rwl6 rwl7 rwl8 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl31 rwl32 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl62 rwl63 column
xwd_register wdq ck wd vvdd_bit vvdd_bit vss sg13g2_dfrbpq_1
xwrite wfire wdq wbl wblb vvdd_bit vss write_driver
xsense rbl vref pch refg rblg az amp iso sao vdd_col vvdd_bit vss sense_slice
xoutput_latch rdq sao le vvdd_bit vss sg13g2_dlhq_1
xoutput_iso rd rdq iso_b vdd_col vss sg13g2_and2_1

* loads of the 15 bits that are not built
xload_pch pch vvdd vss phase_load
xload_refg refg vvdd vss phase_load
xload_rblg rblg vvdd vss phase_load
xload_az az vvdd vss phase_load
xload_amp amp vvdd vss phase_load
xload_wfire wfire vvdd vss phase_load
xload_le le vvdd vss phase_load
xload_ck ck vvdd vss phase_load count=15
* estimated gated capacitance of the 15 bits that are not built
cperiphery_bits vvdd vss 1p
.ends regfile_slice
