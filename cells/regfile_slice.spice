* critical slice: bit 15, farthest from the wordline drivers, with the whole periphery
* typed out by scripts/type_netlists.py from the blocks under cells/; edit the script, not this file

.subckt phase_load in vdd vss count=15
* gate load of the sense slices that a bench does not build, one kit inv_1 input each
xn vss in vss vss sg13_lv_nmos w={count*0.74u} l=0.13u
xp vdd in vdd vdd sg13_lv_pmos w={count*1.12u} l=0.13u
.ends phase_load

* the column with rows 0, 1, 5, 6, 7, 8, 31, 32, 40, 62, 63 built, and the other rows lumped

.subckt column_slice vdd vss wbl wblb rbl rbl_b wwl0 wwl1 wwl5 wwl6 wwl7 wwl8 wwl31 wwl32 wwl40 wwl62 wwl63 rwl0 rwl1 rwl5 rwl6 rwl7 rwl8 rwl31 rwl32 rwl40 rwl62 rwl63 rwlb0 rwlb1 rwlb5 rwlb6 rwlb7 rwlb8 rwlb31 rwlb32 rwlb40 rwlb62 rwlb63

* bitline segments, 160 um of column at a 2.5 um cell pitch
rrbl_0 rbl rbl_0 20  $ estimated wire load
rrbl_1 rbl_0 rbl_1 20  $ estimated wire load
rrbl_2 rbl_1 rbl_2 20  $ estimated wire load
rrbl_3 rbl_2 rbl_3 20  $ estimated wire load
rrbl_b_0 rbl_b rbl_b_0 20  $ estimated wire load
rrbl_b_1 rbl_b_0 rbl_b_1 20  $ estimated wire load
rrbl_b_2 rbl_b_1 rbl_b_2 20  $ estimated wire load
rrbl_b_3 rbl_b_2 rbl_b_3 20  $ estimated wire load
rwbl_0 wbl wbl_0 20  $ estimated wire load
rwbl_1 wbl_0 wbl_1 20  $ estimated wire load
rwbl_2 wbl_1 wbl_2 20  $ estimated wire load
rwbl_3 wbl_2 wbl_3 20  $ estimated wire load
rwblb_0 wblb wblb_0 20  $ estimated wire load
rwblb_1 wblb_0 wblb_1 20  $ estimated wire load
rwblb_2 wblb_1 wblb_2 20  $ estimated wire load
rwblb_3 wblb_2 wblb_3 20  $ estimated wire load

* segment capacitance
* rbl runs beside a grounded shield, so 0.18 fF/um is to ground and only 1 fF in all reaches wbl (about 10 fF without the shield)
* rbl_b has a grounded shield on each side, so only 1 fF reaches wblb, and 0.1 fF reaches rbl, which also stands for the next column's rbl_b
crbl_0 rbl_0 vss 7.2f  $ estimated wire load
crbl_b_0 rbl_b_0 vss 8f  $ estimated wire load
cwbl_0 wbl_0 vss 8f  $ estimated wire load
cwblb_0 wblb_0 vss 8f  $ estimated wire load
ccouple_0 rbl_0 wbl_0 0.25f  $ estimated wire load
ccouple_b_0 rbl_b_0 wblb_0 0.25f  $ estimated wire load
cread_0 rbl_0 rbl_b_0 0.025f  $ estimated wire load
crbl_1 rbl_1 vss 7.2f  $ estimated wire load
crbl_b_1 rbl_b_1 vss 8f  $ estimated wire load
cwbl_1 wbl_1 vss 8f  $ estimated wire load
cwblb_1 wblb_1 vss 8f  $ estimated wire load
ccouple_1 rbl_1 wbl_1 0.25f  $ estimated wire load
ccouple_b_1 rbl_b_1 wblb_1 0.25f  $ estimated wire load
cread_1 rbl_1 rbl_b_1 0.025f  $ estimated wire load
crbl_2 rbl_2 vss 7.2f  $ estimated wire load
crbl_b_2 rbl_b_2 vss 8f  $ estimated wire load
cwbl_2 wbl_2 vss 8f  $ estimated wire load
cwblb_2 wblb_2 vss 8f  $ estimated wire load
ccouple_2 rbl_2 wbl_2 0.25f  $ estimated wire load
ccouple_b_2 rbl_b_2 wblb_2 0.25f  $ estimated wire load
cread_2 rbl_2 rbl_b_2 0.025f  $ estimated wire load
crbl_3 rbl_3 vss 7.2f  $ estimated wire load
crbl_b_3 rbl_b_3 vss 8f  $ estimated wire load
cwbl_3 wbl_3 vss 8f  $ estimated wire load
cwblb_3 wblb_3 vss 8f  $ estimated wire load
ccouple_3 rbl_3 wbl_3 0.25f  $ estimated wire load
ccouple_b_3 rbl_b_3 wblb_3 0.25f  $ estimated wire load
cread_3 rbl_3 rbl_b_3 0.025f  $ estimated wire load

* cells, row 0 at the sense end
xcell0 wwl0 rwl0 rwlb0 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell1 wwl1 rwl1 rwlb1 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell5 wwl5 rwl5 rwlb5 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell6 wwl6 rwl6 rwlb6 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell7 wwl7 rwl7 rwlb7 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell8 wwl8 rwl8 rwlb8 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell31 wwl31 rwl31 rwlb31 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell32 wwl32 rwl32 rwlb32 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell40 wwl40 rwl40 rwlb40 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell62 wwl62 rwl62 rwlb62 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell63 wwl63 rwl63 rwlb63 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xidle0 vss vss vss wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell_lumped count=10
xidle1 vss vss vss wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell_lumped count=15
xidle2 vss vss vss wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell_lumped count=14
xidle3 vss vss vss wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell_lumped count=14
.ends

.subckt regfile_slice clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd rd re_b ra_b0 ra_b1 ra_b2 ra_b3 ra_b4 ra_b5 rd_b ready vref vdd vdd_col vss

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

* port b: enable and address registers, gated by ready like port a's
xre_gate_b re_ready_b re_b ready vvdd vss sg13g2_and2_1
xre_latch_b re_l_b re_ready_b ck_b vvdd vvdd vss sg13g2_dllrq_1
xra_register_b0 rbq0 ck_b ra_b0 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register_b1 rbq1 ck_b ra_b1 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register_b2 rbq2 ck_b ra_b2 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register_b3 rbq3 ck_b ra_b3 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register_b4 rbq4 ck_b ra_b4 vvdd vvdd vss sg13g2_dfrbpq_1
xra_register_b5 rbq5 ck_b ra_b5 vvdd vvdd vss sg13g2_dfrbpq_1

* port b: a copy of the phase generator with no write, its amplify tap and output latch window
* timed again by the replica bitline
xphase_b clk re_l_b vss wl_en ck_b en_r_b en_w_b wfire_b pch_b refg_b rblg_b az_b amp_chain_b le_chain_b vvdd vss phase_generator

* port b: predecoders
xbpre0 rbq0 rbq1 en_r_b bp0_0 bp0_1 bp0_2 bp0_3 vvdd vss wordline_predecoder
xbpre1 rbq2 rbq3 en_r_b bp1_0 bp1_1 bp1_2 bp1_3 vvdd vss wordline_predecoder
xbpre2 rbq4 rbq5 en_r_b bp2_0 bp2_1 bp2_2 bp2_3 vvdd vss wordline_predecoder

* port b: replica wordline, from a predecoder that passes en_r_b and a driver at the far end of the decoder
xbpre_replica vvdd vvdd en_r_b replica_p0 replica_p1 replica_p2 replica_p3 vvdd vss wordline_predecoder
xreplica_load replica_p3 vvdd vss predecode_load gates=13
xrwl_replica replica_p3 replica_p3 replica_p3 clamp rwl_replica vvdd vss wordline_driver
xrow_load_replica vss vss rwl_replica vdd vss row_load
xreplica rwl_replica pch_b iso ck_b re_l_b amp_chain_b le_chain_b amp_b le_b vdd vvdd vss replica_bitline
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
xbload0_0 bp0_0 vvdd vss predecode_load gates=13
xbload0_1 bp0_1 vvdd vss predecode_load gates=14
xbload0_2 bp0_2 vvdd vss predecode_load gates=14
xbload0_3 bp0_3 vvdd vss predecode_load gates=13
xbload1_0 bp1_0 vvdd vss predecode_load gates=13
xbload1_1 bp1_1 vvdd vss predecode_load gates=13
xbload1_2 bp1_2 vvdd vss predecode_load gates=15
xbload1_3 bp1_3 vvdd vss predecode_load gates=13
xbload2_0 bp2_0 vvdd vss predecode_load gates=10
xbload2_1 bp2_1 vvdd vss predecode_load gates=15
xbload2_2 bp2_2 vvdd vss predecode_load gates=15
xbload2_3 bp2_3 vvdd vss predecode_load gates=14

* row drivers of the rows that the benches select
* the wordlines of every other row are tied to vss, where their off drivers hold them
xrwl0 rp0_0 rp1_0 rp2_0 clamp rwl0 vvdd vss wordline_driver
xrwlb0 bp0_0 bp1_0 bp2_0 clamp rwlb0 vvdd vss wordline_driver
xwwl0 wp0_0 wp1_0 wp2_0 clamp wwl0 vvdd vss wordline_driver
xrow_load0 wwl0 rwl0 rwlb0 vdd vss row_load
xrwl1 rp0_1 rp1_0 rp2_0 clamp rwl1 vvdd vss wordline_driver
xrwlb1 bp0_1 bp1_0 bp2_0 clamp rwlb1 vvdd vss wordline_driver
xwwl1 wp0_1 wp1_0 wp2_0 clamp wwl1 vvdd vss wordline_driver
xrow_load1 wwl1 rwl1 rwlb1 vdd vss row_load
xrwl5 rp0_1 rp1_1 rp2_0 clamp rwl5 vvdd vss wordline_driver
xrwlb5 bp0_1 bp1_1 bp2_0 clamp rwlb5 vvdd vss wordline_driver
xwwl5 wp0_1 wp1_1 wp2_0 clamp wwl5 vvdd vss wordline_driver
xrow_load5 wwl5 rwl5 rwlb5 vdd vss row_load
xrwl6 rp0_2 rp1_1 rp2_0 clamp rwl6 vvdd vss wordline_driver
xrwlb6 bp0_2 bp1_1 bp2_0 clamp rwlb6 vvdd vss wordline_driver
xwwl6 wp0_2 wp1_1 wp2_0 clamp wwl6 vvdd vss wordline_driver
xrow_load6 wwl6 rwl6 rwlb6 vdd vss row_load
xrwl7 rp0_3 rp1_1 rp2_0 clamp rwl7 vvdd vss wordline_driver
xrwlb7 bp0_3 bp1_1 bp2_0 clamp rwlb7 vvdd vss wordline_driver
xwwl7 wp0_3 wp1_1 wp2_0 clamp wwl7 vvdd vss wordline_driver
xrow_load7 wwl7 rwl7 rwlb7 vdd vss row_load
xrwl8 rp0_0 rp1_2 rp2_0 clamp rwl8 vvdd vss wordline_driver
xrwlb8 bp0_0 bp1_2 bp2_0 clamp rwlb8 vvdd vss wordline_driver
xwwl8 wp0_0 wp1_2 wp2_0 clamp wwl8 vvdd vss wordline_driver
xrow_load8 wwl8 rwl8 rwlb8 vdd vss row_load
xrwl31 rp0_3 rp1_3 rp2_1 clamp rwl31 vvdd vss wordline_driver
xrwlb31 bp0_3 bp1_3 bp2_1 clamp rwlb31 vvdd vss wordline_driver
xwwl31 wp0_3 wp1_3 wp2_1 clamp wwl31 vvdd vss wordline_driver
xrow_load31 wwl31 rwl31 rwlb31 vdd vss row_load
xrwl32 rp0_0 rp1_0 rp2_2 clamp rwl32 vvdd vss wordline_driver
xrwlb32 bp0_0 bp1_0 bp2_2 clamp rwlb32 vvdd vss wordline_driver
xwwl32 wp0_0 wp1_0 wp2_2 clamp wwl32 vvdd vss wordline_driver
xrow_load32 wwl32 rwl32 rwlb32 vdd vss row_load
xwwl40 wp0_0 wp1_2 wp2_2 clamp wwl40 vvdd vss wordline_driver
xrow_load40 wwl40 vss vss vdd vss row_load
xrwl62 rp0_2 rp1_3 rp2_3 clamp rwl62 vvdd vss wordline_driver
xrwlb62 bp0_2 bp1_3 bp2_3 clamp rwlb62 vvdd vss wordline_driver
xwwl62 wp0_2 wp1_3 wp2_3 clamp wwl62 vvdd vss wordline_driver
xrow_load62 wwl62 rwl62 rwlb62 vdd vss row_load
xrwl63 rp0_3 rp1_3 rp2_3 clamp rwl63 vvdd vss wordline_driver
xrwlb63 bp0_3 bp1_3 bp2_3 clamp rwlb63 vvdd vss wordline_driver
xwwl63 wp0_3 wp1_3 wp2_3 clamp wwl63 vvdd vss wordline_driver
xrow_load63 wwl63 rwl63 rwlb63 vdd vss row_load

* critical bit
* estimated rail resistance from the header mesh to one slice; the power bench reads the bit's gated current across it
rrail_bit vvdd vvdd_bit 10
xcolumn vdd_col vss wbl wblb rbl rbl_b wwl0 wwl1 wwl5 wwl6 wwl7 wwl8 wwl31 wwl32 wwl40 wwl62 wwl63 rwl0 rwl1 rwl5 rwl6 rwl7 rwl8 rwl31 rwl32 vss rwl62 rwl63 rwlb0 rwlb1 rwlb5 rwlb6 rwlb7 rwlb8 rwlb31 rwlb32 vss rwlb62 rwlb63 column_slice
xwd_register wdq ck wd vvdd_bit vvdd_bit vss sg13g2_dfrbpq_1
xwrite wfire wdq wbl wblb vvdd_bit vss write_driver
xsense rbl vref pch refg rblg az amp iso sao vdd_col vvdd_bit vss sense_slice
xoutput_latch rdq sao le vvdd_bit vss sg13g2_dlhq_1
xoutput_iso rd rdq iso_b vdd_col vss sg13g2_and2_1
xsense_b rbl_b vref pch_b refg_b rblg_b az_b amp_b iso sao_b vdd_col vvdd_bit vss sense_slice
xoutput_latch_b rdq_b sao_b le_b vvdd_bit vss sg13g2_dlhq_1
xoutput_iso_b rd_b rdq_b iso_b vdd_col vss sg13g2_and2_1

* loads of the 15 bits that are not built
xload_pch pch vvdd vss phase_load
xload_refg refg vvdd vss phase_load
xload_rblg rblg vvdd vss phase_load
xload_az az vvdd vss phase_load
xload_amp amp vvdd vss phase_load
xload_wfire wfire vvdd vss phase_load
xload_le le vvdd vss phase_load
xload_pch_b pch_b vvdd vss phase_load
xload_refg_b refg_b vvdd vss phase_load
xload_rblg_b rblg_b vvdd vss phase_load
xload_az_b az_b vvdd vss phase_load
xload_amp_b amp_b vvdd vss phase_load
xload_le_b le_b vvdd vss phase_load
xload_ck ck vvdd vss phase_load count=15
* estimated gated capacitance of the 15 bits that are not built, 0.5 pF of it port b's slices and latches
cperiphery_bits vvdd vss 1.5p
.ends regfile_slice

* the same slice without port b, for the model bench's transistor read of port a
.subckt regfile_slice_port_a clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd rd ready vref vdd vdd_col vss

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
xrow_load0 wwl0 rwl0 vss vdd vss row_load
xrwl1 rp0_1 rp1_0 rp2_0 clamp rwl1 vvdd vss wordline_driver
xwwl1 wp0_1 wp1_0 wp2_0 clamp wwl1 vvdd vss wordline_driver
xrow_load1 wwl1 rwl1 vss vdd vss row_load
xrwl5 rp0_1 rp1_1 rp2_0 clamp rwl5 vvdd vss wordline_driver
xwwl5 wp0_1 wp1_1 wp2_0 clamp wwl5 vvdd vss wordline_driver
xrow_load5 wwl5 rwl5 vss vdd vss row_load
xrwl6 rp0_2 rp1_1 rp2_0 clamp rwl6 vvdd vss wordline_driver
xwwl6 wp0_2 wp1_1 wp2_0 clamp wwl6 vvdd vss wordline_driver
xrow_load6 wwl6 rwl6 vss vdd vss row_load
xrwl7 rp0_3 rp1_1 rp2_0 clamp rwl7 vvdd vss wordline_driver
xwwl7 wp0_3 wp1_1 wp2_0 clamp wwl7 vvdd vss wordline_driver
xrow_load7 wwl7 rwl7 vss vdd vss row_load
xrwl8 rp0_0 rp1_2 rp2_0 clamp rwl8 vvdd vss wordline_driver
xwwl8 wp0_0 wp1_2 wp2_0 clamp wwl8 vvdd vss wordline_driver
xrow_load8 wwl8 rwl8 vss vdd vss row_load
xrwl31 rp0_3 rp1_3 rp2_1 clamp rwl31 vvdd vss wordline_driver
xwwl31 wp0_3 wp1_3 wp2_1 clamp wwl31 vvdd vss wordline_driver
xrow_load31 wwl31 rwl31 vss vdd vss row_load
xrwl32 rp0_0 rp1_0 rp2_2 clamp rwl32 vvdd vss wordline_driver
xwwl32 wp0_0 wp1_0 wp2_2 clamp wwl32 vvdd vss wordline_driver
xrow_load32 wwl32 rwl32 vss vdd vss row_load
xwwl40 wp0_0 wp1_2 wp2_2 clamp wwl40 vvdd vss wordline_driver
xrow_load40 wwl40 vss vss vdd vss row_load
xrwl62 rp0_2 rp1_3 rp2_3 clamp rwl62 vvdd vss wordline_driver
xwwl62 wp0_2 wp1_3 wp2_3 clamp wwl62 vvdd vss wordline_driver
xrow_load62 wwl62 rwl62 vss vdd vss row_load
xrwl63 rp0_3 rp1_3 rp2_3 clamp rwl63 vvdd vss wordline_driver
xwwl63 wp0_3 wp1_3 wp2_3 clamp wwl63 vvdd vss wordline_driver
xrow_load63 wwl63 rwl63 vss vdd vss row_load

* critical bit
* estimated rail resistance from the header mesh to one slice; the power bench reads the bit's gated current across it
rrail_bit vvdd vvdd_bit 10
xcolumn vdd_col vss wbl wblb rbl rbl_b wwl0 wwl1 wwl5 wwl6 wwl7 wwl8 wwl31 wwl32 wwl40 wwl62 wwl63 rwl0 rwl1 rwl5 rwl6 rwl7 rwl8 rwl31 rwl32 vss rwl62 rwl63 vss vss vss vss vss vss vss vss vss vss vss column_slice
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
.ends regfile_slice_port_a
