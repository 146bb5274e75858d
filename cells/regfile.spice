* whole macro, 64 words by 16 bits
* typed out by scripts/type_netlists.py from the blocks under cells/; edit the script, not this file

.subckt regfile clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 re_b ra_b0 ra_b1 ra_b2 ra_b3 ra_b4 ra_b5 rd_b0 rd_b1 rd_b2 rd_b3 rd_b4 rd_b5 rd_b6 rd_b7 rd_b8 rd_b9 rd_b10 rd_b11 rd_b12 rd_b13 rd_b14 rd_b15 ready vref vdd vss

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

* row drivers
xrwl0 rp0_0 rp1_0 rp2_0 clamp rwl0 vvdd vss wordline_driver
xwwl0 wp0_0 wp1_0 wp2_0 clamp wwl0 vvdd vss wordline_driver
xrwlb0 bp0_0 bp1_0 bp2_0 clamp rwlb0 vvdd vss wordline_driver
xrwl1 rp0_1 rp1_0 rp2_0 clamp rwl1 vvdd vss wordline_driver
xwwl1 wp0_1 wp1_0 wp2_0 clamp wwl1 vvdd vss wordline_driver
xrwlb1 bp0_1 bp1_0 bp2_0 clamp rwlb1 vvdd vss wordline_driver
xrwl2 rp0_2 rp1_0 rp2_0 clamp rwl2 vvdd vss wordline_driver
xwwl2 wp0_2 wp1_0 wp2_0 clamp wwl2 vvdd vss wordline_driver
xrwlb2 bp0_2 bp1_0 bp2_0 clamp rwlb2 vvdd vss wordline_driver
xrwl3 rp0_3 rp1_0 rp2_0 clamp rwl3 vvdd vss wordline_driver
xwwl3 wp0_3 wp1_0 wp2_0 clamp wwl3 vvdd vss wordline_driver
xrwlb3 bp0_3 bp1_0 bp2_0 clamp rwlb3 vvdd vss wordline_driver
xrwl4 rp0_0 rp1_1 rp2_0 clamp rwl4 vvdd vss wordline_driver
xwwl4 wp0_0 wp1_1 wp2_0 clamp wwl4 vvdd vss wordline_driver
xrwlb4 bp0_0 bp1_1 bp2_0 clamp rwlb4 vvdd vss wordline_driver
xrwl5 rp0_1 rp1_1 rp2_0 clamp rwl5 vvdd vss wordline_driver
xwwl5 wp0_1 wp1_1 wp2_0 clamp wwl5 vvdd vss wordline_driver
xrwlb5 bp0_1 bp1_1 bp2_0 clamp rwlb5 vvdd vss wordline_driver
xrwl6 rp0_2 rp1_1 rp2_0 clamp rwl6 vvdd vss wordline_driver
xwwl6 wp0_2 wp1_1 wp2_0 clamp wwl6 vvdd vss wordline_driver
xrwlb6 bp0_2 bp1_1 bp2_0 clamp rwlb6 vvdd vss wordline_driver
xrwl7 rp0_3 rp1_1 rp2_0 clamp rwl7 vvdd vss wordline_driver
xwwl7 wp0_3 wp1_1 wp2_0 clamp wwl7 vvdd vss wordline_driver
xrwlb7 bp0_3 bp1_1 bp2_0 clamp rwlb7 vvdd vss wordline_driver
xrwl8 rp0_0 rp1_2 rp2_0 clamp rwl8 vvdd vss wordline_driver
xwwl8 wp0_0 wp1_2 wp2_0 clamp wwl8 vvdd vss wordline_driver
xrwlb8 bp0_0 bp1_2 bp2_0 clamp rwlb8 vvdd vss wordline_driver
xrwl9 rp0_1 rp1_2 rp2_0 clamp rwl9 vvdd vss wordline_driver
xwwl9 wp0_1 wp1_2 wp2_0 clamp wwl9 vvdd vss wordline_driver
xrwlb9 bp0_1 bp1_2 bp2_0 clamp rwlb9 vvdd vss wordline_driver
xrwl10 rp0_2 rp1_2 rp2_0 clamp rwl10 vvdd vss wordline_driver
xwwl10 wp0_2 wp1_2 wp2_0 clamp wwl10 vvdd vss wordline_driver
xrwlb10 bp0_2 bp1_2 bp2_0 clamp rwlb10 vvdd vss wordline_driver
xrwl11 rp0_3 rp1_2 rp2_0 clamp rwl11 vvdd vss wordline_driver
xwwl11 wp0_3 wp1_2 wp2_0 clamp wwl11 vvdd vss wordline_driver
xrwlb11 bp0_3 bp1_2 bp2_0 clamp rwlb11 vvdd vss wordline_driver
xrwl12 rp0_0 rp1_3 rp2_0 clamp rwl12 vvdd vss wordline_driver
xwwl12 wp0_0 wp1_3 wp2_0 clamp wwl12 vvdd vss wordline_driver
xrwlb12 bp0_0 bp1_3 bp2_0 clamp rwlb12 vvdd vss wordline_driver
xrwl13 rp0_1 rp1_3 rp2_0 clamp rwl13 vvdd vss wordline_driver
xwwl13 wp0_1 wp1_3 wp2_0 clamp wwl13 vvdd vss wordline_driver
xrwlb13 bp0_1 bp1_3 bp2_0 clamp rwlb13 vvdd vss wordline_driver
xrwl14 rp0_2 rp1_3 rp2_0 clamp rwl14 vvdd vss wordline_driver
xwwl14 wp0_2 wp1_3 wp2_0 clamp wwl14 vvdd vss wordline_driver
xrwlb14 bp0_2 bp1_3 bp2_0 clamp rwlb14 vvdd vss wordline_driver
xrwl15 rp0_3 rp1_3 rp2_0 clamp rwl15 vvdd vss wordline_driver
xwwl15 wp0_3 wp1_3 wp2_0 clamp wwl15 vvdd vss wordline_driver
xrwlb15 bp0_3 bp1_3 bp2_0 clamp rwlb15 vvdd vss wordline_driver
xrwl16 rp0_0 rp1_0 rp2_1 clamp rwl16 vvdd vss wordline_driver
xwwl16 wp0_0 wp1_0 wp2_1 clamp wwl16 vvdd vss wordline_driver
xrwlb16 bp0_0 bp1_0 bp2_1 clamp rwlb16 vvdd vss wordline_driver
xrwl17 rp0_1 rp1_0 rp2_1 clamp rwl17 vvdd vss wordline_driver
xwwl17 wp0_1 wp1_0 wp2_1 clamp wwl17 vvdd vss wordline_driver
xrwlb17 bp0_1 bp1_0 bp2_1 clamp rwlb17 vvdd vss wordline_driver
xrwl18 rp0_2 rp1_0 rp2_1 clamp rwl18 vvdd vss wordline_driver
xwwl18 wp0_2 wp1_0 wp2_1 clamp wwl18 vvdd vss wordline_driver
xrwlb18 bp0_2 bp1_0 bp2_1 clamp rwlb18 vvdd vss wordline_driver
xrwl19 rp0_3 rp1_0 rp2_1 clamp rwl19 vvdd vss wordline_driver
xwwl19 wp0_3 wp1_0 wp2_1 clamp wwl19 vvdd vss wordline_driver
xrwlb19 bp0_3 bp1_0 bp2_1 clamp rwlb19 vvdd vss wordline_driver
xrwl20 rp0_0 rp1_1 rp2_1 clamp rwl20 vvdd vss wordline_driver
xwwl20 wp0_0 wp1_1 wp2_1 clamp wwl20 vvdd vss wordline_driver
xrwlb20 bp0_0 bp1_1 bp2_1 clamp rwlb20 vvdd vss wordline_driver
xrwl21 rp0_1 rp1_1 rp2_1 clamp rwl21 vvdd vss wordline_driver
xwwl21 wp0_1 wp1_1 wp2_1 clamp wwl21 vvdd vss wordline_driver
xrwlb21 bp0_1 bp1_1 bp2_1 clamp rwlb21 vvdd vss wordline_driver
xrwl22 rp0_2 rp1_1 rp2_1 clamp rwl22 vvdd vss wordline_driver
xwwl22 wp0_2 wp1_1 wp2_1 clamp wwl22 vvdd vss wordline_driver
xrwlb22 bp0_2 bp1_1 bp2_1 clamp rwlb22 vvdd vss wordline_driver
xrwl23 rp0_3 rp1_1 rp2_1 clamp rwl23 vvdd vss wordline_driver
xwwl23 wp0_3 wp1_1 wp2_1 clamp wwl23 vvdd vss wordline_driver
xrwlb23 bp0_3 bp1_1 bp2_1 clamp rwlb23 vvdd vss wordline_driver
xrwl24 rp0_0 rp1_2 rp2_1 clamp rwl24 vvdd vss wordline_driver
xwwl24 wp0_0 wp1_2 wp2_1 clamp wwl24 vvdd vss wordline_driver
xrwlb24 bp0_0 bp1_2 bp2_1 clamp rwlb24 vvdd vss wordline_driver
xrwl25 rp0_1 rp1_2 rp2_1 clamp rwl25 vvdd vss wordline_driver
xwwl25 wp0_1 wp1_2 wp2_1 clamp wwl25 vvdd vss wordline_driver
xrwlb25 bp0_1 bp1_2 bp2_1 clamp rwlb25 vvdd vss wordline_driver
xrwl26 rp0_2 rp1_2 rp2_1 clamp rwl26 vvdd vss wordline_driver
xwwl26 wp0_2 wp1_2 wp2_1 clamp wwl26 vvdd vss wordline_driver
xrwlb26 bp0_2 bp1_2 bp2_1 clamp rwlb26 vvdd vss wordline_driver
xrwl27 rp0_3 rp1_2 rp2_1 clamp rwl27 vvdd vss wordline_driver
xwwl27 wp0_3 wp1_2 wp2_1 clamp wwl27 vvdd vss wordline_driver
xrwlb27 bp0_3 bp1_2 bp2_1 clamp rwlb27 vvdd vss wordline_driver
xrwl28 rp0_0 rp1_3 rp2_1 clamp rwl28 vvdd vss wordline_driver
xwwl28 wp0_0 wp1_3 wp2_1 clamp wwl28 vvdd vss wordline_driver
xrwlb28 bp0_0 bp1_3 bp2_1 clamp rwlb28 vvdd vss wordline_driver
xrwl29 rp0_1 rp1_3 rp2_1 clamp rwl29 vvdd vss wordline_driver
xwwl29 wp0_1 wp1_3 wp2_1 clamp wwl29 vvdd vss wordline_driver
xrwlb29 bp0_1 bp1_3 bp2_1 clamp rwlb29 vvdd vss wordline_driver
xrwl30 rp0_2 rp1_3 rp2_1 clamp rwl30 vvdd vss wordline_driver
xwwl30 wp0_2 wp1_3 wp2_1 clamp wwl30 vvdd vss wordline_driver
xrwlb30 bp0_2 bp1_3 bp2_1 clamp rwlb30 vvdd vss wordline_driver
xrwl31 rp0_3 rp1_3 rp2_1 clamp rwl31 vvdd vss wordline_driver
xwwl31 wp0_3 wp1_3 wp2_1 clamp wwl31 vvdd vss wordline_driver
xrwlb31 bp0_3 bp1_3 bp2_1 clamp rwlb31 vvdd vss wordline_driver
xrwl32 rp0_0 rp1_0 rp2_2 clamp rwl32 vvdd vss wordline_driver
xwwl32 wp0_0 wp1_0 wp2_2 clamp wwl32 vvdd vss wordline_driver
xrwlb32 bp0_0 bp1_0 bp2_2 clamp rwlb32 vvdd vss wordline_driver
xrwl33 rp0_1 rp1_0 rp2_2 clamp rwl33 vvdd vss wordline_driver
xwwl33 wp0_1 wp1_0 wp2_2 clamp wwl33 vvdd vss wordline_driver
xrwlb33 bp0_1 bp1_0 bp2_2 clamp rwlb33 vvdd vss wordline_driver
xrwl34 rp0_2 rp1_0 rp2_2 clamp rwl34 vvdd vss wordline_driver
xwwl34 wp0_2 wp1_0 wp2_2 clamp wwl34 vvdd vss wordline_driver
xrwlb34 bp0_2 bp1_0 bp2_2 clamp rwlb34 vvdd vss wordline_driver
xrwl35 rp0_3 rp1_0 rp2_2 clamp rwl35 vvdd vss wordline_driver
xwwl35 wp0_3 wp1_0 wp2_2 clamp wwl35 vvdd vss wordline_driver
xrwlb35 bp0_3 bp1_0 bp2_2 clamp rwlb35 vvdd vss wordline_driver
xrwl36 rp0_0 rp1_1 rp2_2 clamp rwl36 vvdd vss wordline_driver
xwwl36 wp0_0 wp1_1 wp2_2 clamp wwl36 vvdd vss wordline_driver
xrwlb36 bp0_0 bp1_1 bp2_2 clamp rwlb36 vvdd vss wordline_driver
xrwl37 rp0_1 rp1_1 rp2_2 clamp rwl37 vvdd vss wordline_driver
xwwl37 wp0_1 wp1_1 wp2_2 clamp wwl37 vvdd vss wordline_driver
xrwlb37 bp0_1 bp1_1 bp2_2 clamp rwlb37 vvdd vss wordline_driver
xrwl38 rp0_2 rp1_1 rp2_2 clamp rwl38 vvdd vss wordline_driver
xwwl38 wp0_2 wp1_1 wp2_2 clamp wwl38 vvdd vss wordline_driver
xrwlb38 bp0_2 bp1_1 bp2_2 clamp rwlb38 vvdd vss wordline_driver
xrwl39 rp0_3 rp1_1 rp2_2 clamp rwl39 vvdd vss wordline_driver
xwwl39 wp0_3 wp1_1 wp2_2 clamp wwl39 vvdd vss wordline_driver
xrwlb39 bp0_3 bp1_1 bp2_2 clamp rwlb39 vvdd vss wordline_driver
xrwl40 rp0_0 rp1_2 rp2_2 clamp rwl40 vvdd vss wordline_driver
xwwl40 wp0_0 wp1_2 wp2_2 clamp wwl40 vvdd vss wordline_driver
xrwlb40 bp0_0 bp1_2 bp2_2 clamp rwlb40 vvdd vss wordline_driver
xrwl41 rp0_1 rp1_2 rp2_2 clamp rwl41 vvdd vss wordline_driver
xwwl41 wp0_1 wp1_2 wp2_2 clamp wwl41 vvdd vss wordline_driver
xrwlb41 bp0_1 bp1_2 bp2_2 clamp rwlb41 vvdd vss wordline_driver
xrwl42 rp0_2 rp1_2 rp2_2 clamp rwl42 vvdd vss wordline_driver
xwwl42 wp0_2 wp1_2 wp2_2 clamp wwl42 vvdd vss wordline_driver
xrwlb42 bp0_2 bp1_2 bp2_2 clamp rwlb42 vvdd vss wordline_driver
xrwl43 rp0_3 rp1_2 rp2_2 clamp rwl43 vvdd vss wordline_driver
xwwl43 wp0_3 wp1_2 wp2_2 clamp wwl43 vvdd vss wordline_driver
xrwlb43 bp0_3 bp1_2 bp2_2 clamp rwlb43 vvdd vss wordline_driver
xrwl44 rp0_0 rp1_3 rp2_2 clamp rwl44 vvdd vss wordline_driver
xwwl44 wp0_0 wp1_3 wp2_2 clamp wwl44 vvdd vss wordline_driver
xrwlb44 bp0_0 bp1_3 bp2_2 clamp rwlb44 vvdd vss wordline_driver
xrwl45 rp0_1 rp1_3 rp2_2 clamp rwl45 vvdd vss wordline_driver
xwwl45 wp0_1 wp1_3 wp2_2 clamp wwl45 vvdd vss wordline_driver
xrwlb45 bp0_1 bp1_3 bp2_2 clamp rwlb45 vvdd vss wordline_driver
xrwl46 rp0_2 rp1_3 rp2_2 clamp rwl46 vvdd vss wordline_driver
xwwl46 wp0_2 wp1_3 wp2_2 clamp wwl46 vvdd vss wordline_driver
xrwlb46 bp0_2 bp1_3 bp2_2 clamp rwlb46 vvdd vss wordline_driver
xrwl47 rp0_3 rp1_3 rp2_2 clamp rwl47 vvdd vss wordline_driver
xwwl47 wp0_3 wp1_3 wp2_2 clamp wwl47 vvdd vss wordline_driver
xrwlb47 bp0_3 bp1_3 bp2_2 clamp rwlb47 vvdd vss wordline_driver
xrwl48 rp0_0 rp1_0 rp2_3 clamp rwl48 vvdd vss wordline_driver
xwwl48 wp0_0 wp1_0 wp2_3 clamp wwl48 vvdd vss wordline_driver
xrwlb48 bp0_0 bp1_0 bp2_3 clamp rwlb48 vvdd vss wordline_driver
xrwl49 rp0_1 rp1_0 rp2_3 clamp rwl49 vvdd vss wordline_driver
xwwl49 wp0_1 wp1_0 wp2_3 clamp wwl49 vvdd vss wordline_driver
xrwlb49 bp0_1 bp1_0 bp2_3 clamp rwlb49 vvdd vss wordline_driver
xrwl50 rp0_2 rp1_0 rp2_3 clamp rwl50 vvdd vss wordline_driver
xwwl50 wp0_2 wp1_0 wp2_3 clamp wwl50 vvdd vss wordline_driver
xrwlb50 bp0_2 bp1_0 bp2_3 clamp rwlb50 vvdd vss wordline_driver
xrwl51 rp0_3 rp1_0 rp2_3 clamp rwl51 vvdd vss wordline_driver
xwwl51 wp0_3 wp1_0 wp2_3 clamp wwl51 vvdd vss wordline_driver
xrwlb51 bp0_3 bp1_0 bp2_3 clamp rwlb51 vvdd vss wordline_driver
xrwl52 rp0_0 rp1_1 rp2_3 clamp rwl52 vvdd vss wordline_driver
xwwl52 wp0_0 wp1_1 wp2_3 clamp wwl52 vvdd vss wordline_driver
xrwlb52 bp0_0 bp1_1 bp2_3 clamp rwlb52 vvdd vss wordline_driver
xrwl53 rp0_1 rp1_1 rp2_3 clamp rwl53 vvdd vss wordline_driver
xwwl53 wp0_1 wp1_1 wp2_3 clamp wwl53 vvdd vss wordline_driver
xrwlb53 bp0_1 bp1_1 bp2_3 clamp rwlb53 vvdd vss wordline_driver
xrwl54 rp0_2 rp1_1 rp2_3 clamp rwl54 vvdd vss wordline_driver
xwwl54 wp0_2 wp1_1 wp2_3 clamp wwl54 vvdd vss wordline_driver
xrwlb54 bp0_2 bp1_1 bp2_3 clamp rwlb54 vvdd vss wordline_driver
xrwl55 rp0_3 rp1_1 rp2_3 clamp rwl55 vvdd vss wordline_driver
xwwl55 wp0_3 wp1_1 wp2_3 clamp wwl55 vvdd vss wordline_driver
xrwlb55 bp0_3 bp1_1 bp2_3 clamp rwlb55 vvdd vss wordline_driver
xrwl56 rp0_0 rp1_2 rp2_3 clamp rwl56 vvdd vss wordline_driver
xwwl56 wp0_0 wp1_2 wp2_3 clamp wwl56 vvdd vss wordline_driver
xrwlb56 bp0_0 bp1_2 bp2_3 clamp rwlb56 vvdd vss wordline_driver
xrwl57 rp0_1 rp1_2 rp2_3 clamp rwl57 vvdd vss wordline_driver
xwwl57 wp0_1 wp1_2 wp2_3 clamp wwl57 vvdd vss wordline_driver
xrwlb57 bp0_1 bp1_2 bp2_3 clamp rwlb57 vvdd vss wordline_driver
xrwl58 rp0_2 rp1_2 rp2_3 clamp rwl58 vvdd vss wordline_driver
xwwl58 wp0_2 wp1_2 wp2_3 clamp wwl58 vvdd vss wordline_driver
xrwlb58 bp0_2 bp1_2 bp2_3 clamp rwlb58 vvdd vss wordline_driver
xrwl59 rp0_3 rp1_2 rp2_3 clamp rwl59 vvdd vss wordline_driver
xwwl59 wp0_3 wp1_2 wp2_3 clamp wwl59 vvdd vss wordline_driver
xrwlb59 bp0_3 bp1_2 bp2_3 clamp rwlb59 vvdd vss wordline_driver
xrwl60 rp0_0 rp1_3 rp2_3 clamp rwl60 vvdd vss wordline_driver
xwwl60 wp0_0 wp1_3 wp2_3 clamp wwl60 vvdd vss wordline_driver
xrwlb60 bp0_0 bp1_3 bp2_3 clamp rwlb60 vvdd vss wordline_driver
xrwl61 rp0_1 rp1_3 rp2_3 clamp rwl61 vvdd vss wordline_driver
xwwl61 wp0_1 wp1_3 wp2_3 clamp wwl61 vvdd vss wordline_driver
xrwlb61 bp0_1 bp1_3 bp2_3 clamp rwlb61 vvdd vss wordline_driver
xrwl62 rp0_2 rp1_3 rp2_3 clamp rwl62 vvdd vss wordline_driver
xwwl62 wp0_2 wp1_3 wp2_3 clamp wwl62 vvdd vss wordline_driver
xrwlb62 bp0_2 bp1_3 bp2_3 clamp rwlb62 vvdd vss wordline_driver
xrwl63 rp0_3 rp1_3 rp2_3 clamp rwl63 vvdd vss wordline_driver
xwwl63 wp0_3 wp1_3 wp2_3 clamp wwl63 vvdd vss wordline_driver
xrwlb63 bp0_3 bp1_3 bp2_3 clamp rwlb63 vvdd vss wordline_driver

* bits
xcolumn0 vdd vss wbl0 wblb0 rbl0 rbl_b0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register0 wdq0 ck wd0 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite0 wfire wdq0 wbl0 wblb0 vvdd vss write_driver
xsense0 rbl0 vref pch refg rblg az amp iso sao0 vdd vvdd vss sense_slice
xoutput_latch0 rdq0 sao0 le vvdd vss sg13g2_dlhq_1
xoutput_iso0 rd0 rdq0 iso_b vdd vss sg13g2_and2_1
xsense_b0 rbl_b0 vref pch_b refg_b rblg_b az_b amp_b iso sao_b0 vdd vvdd vss sense_slice
xoutput_latch_b0 rdq_b0 sao_b0 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b0 rd_b0 rdq_b0 iso_b vdd vss sg13g2_and2_1
xcolumn1 vdd vss wbl1 wblb1 rbl1 rbl_b1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register1 wdq1 ck wd1 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite1 wfire wdq1 wbl1 wblb1 vvdd vss write_driver
xsense1 rbl1 vref pch refg rblg az amp iso sao1 vdd vvdd vss sense_slice
xoutput_latch1 rdq1 sao1 le vvdd vss sg13g2_dlhq_1
xoutput_iso1 rd1 rdq1 iso_b vdd vss sg13g2_and2_1
xsense_b1 rbl_b1 vref pch_b refg_b rblg_b az_b amp_b iso sao_b1 vdd vvdd vss sense_slice
xoutput_latch_b1 rdq_b1 sao_b1 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b1 rd_b1 rdq_b1 iso_b vdd vss sg13g2_and2_1
xcolumn2 vdd vss wbl2 wblb2 rbl2 rbl_b2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register2 wdq2 ck wd2 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite2 wfire wdq2 wbl2 wblb2 vvdd vss write_driver
xsense2 rbl2 vref pch refg rblg az amp iso sao2 vdd vvdd vss sense_slice
xoutput_latch2 rdq2 sao2 le vvdd vss sg13g2_dlhq_1
xoutput_iso2 rd2 rdq2 iso_b vdd vss sg13g2_and2_1
xsense_b2 rbl_b2 vref pch_b refg_b rblg_b az_b amp_b iso sao_b2 vdd vvdd vss sense_slice
xoutput_latch_b2 rdq_b2 sao_b2 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b2 rd_b2 rdq_b2 iso_b vdd vss sg13g2_and2_1
xcolumn3 vdd vss wbl3 wblb3 rbl3 rbl_b3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register3 wdq3 ck wd3 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite3 wfire wdq3 wbl3 wblb3 vvdd vss write_driver
xsense3 rbl3 vref pch refg rblg az amp iso sao3 vdd vvdd vss sense_slice
xoutput_latch3 rdq3 sao3 le vvdd vss sg13g2_dlhq_1
xoutput_iso3 rd3 rdq3 iso_b vdd vss sg13g2_and2_1
xsense_b3 rbl_b3 vref pch_b refg_b rblg_b az_b amp_b iso sao_b3 vdd vvdd vss sense_slice
xoutput_latch_b3 rdq_b3 sao_b3 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b3 rd_b3 rdq_b3 iso_b vdd vss sg13g2_and2_1
xcolumn4 vdd vss wbl4 wblb4 rbl4 rbl_b4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register4 wdq4 ck wd4 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite4 wfire wdq4 wbl4 wblb4 vvdd vss write_driver
xsense4 rbl4 vref pch refg rblg az amp iso sao4 vdd vvdd vss sense_slice
xoutput_latch4 rdq4 sao4 le vvdd vss sg13g2_dlhq_1
xoutput_iso4 rd4 rdq4 iso_b vdd vss sg13g2_and2_1
xsense_b4 rbl_b4 vref pch_b refg_b rblg_b az_b amp_b iso sao_b4 vdd vvdd vss sense_slice
xoutput_latch_b4 rdq_b4 sao_b4 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b4 rd_b4 rdq_b4 iso_b vdd vss sg13g2_and2_1
xcolumn5 vdd vss wbl5 wblb5 rbl5 rbl_b5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register5 wdq5 ck wd5 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite5 wfire wdq5 wbl5 wblb5 vvdd vss write_driver
xsense5 rbl5 vref pch refg rblg az amp iso sao5 vdd vvdd vss sense_slice
xoutput_latch5 rdq5 sao5 le vvdd vss sg13g2_dlhq_1
xoutput_iso5 rd5 rdq5 iso_b vdd vss sg13g2_and2_1
xsense_b5 rbl_b5 vref pch_b refg_b rblg_b az_b amp_b iso sao_b5 vdd vvdd vss sense_slice
xoutput_latch_b5 rdq_b5 sao_b5 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b5 rd_b5 rdq_b5 iso_b vdd vss sg13g2_and2_1
xcolumn6 vdd vss wbl6 wblb6 rbl6 rbl_b6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register6 wdq6 ck wd6 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite6 wfire wdq6 wbl6 wblb6 vvdd vss write_driver
xsense6 rbl6 vref pch refg rblg az amp iso sao6 vdd vvdd vss sense_slice
xoutput_latch6 rdq6 sao6 le vvdd vss sg13g2_dlhq_1
xoutput_iso6 rd6 rdq6 iso_b vdd vss sg13g2_and2_1
xsense_b6 rbl_b6 vref pch_b refg_b rblg_b az_b amp_b iso sao_b6 vdd vvdd vss sense_slice
xoutput_latch_b6 rdq_b6 sao_b6 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b6 rd_b6 rdq_b6 iso_b vdd vss sg13g2_and2_1
xcolumn7 vdd vss wbl7 wblb7 rbl7 rbl_b7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register7 wdq7 ck wd7 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite7 wfire wdq7 wbl7 wblb7 vvdd vss write_driver
xsense7 rbl7 vref pch refg rblg az amp iso sao7 vdd vvdd vss sense_slice
xoutput_latch7 rdq7 sao7 le vvdd vss sg13g2_dlhq_1
xoutput_iso7 rd7 rdq7 iso_b vdd vss sg13g2_and2_1
xsense_b7 rbl_b7 vref pch_b refg_b rblg_b az_b amp_b iso sao_b7 vdd vvdd vss sense_slice
xoutput_latch_b7 rdq_b7 sao_b7 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b7 rd_b7 rdq_b7 iso_b vdd vss sg13g2_and2_1
xcolumn8 vdd vss wbl8 wblb8 rbl8 rbl_b8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register8 wdq8 ck wd8 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite8 wfire wdq8 wbl8 wblb8 vvdd vss write_driver
xsense8 rbl8 vref pch refg rblg az amp iso sao8 vdd vvdd vss sense_slice
xoutput_latch8 rdq8 sao8 le vvdd vss sg13g2_dlhq_1
xoutput_iso8 rd8 rdq8 iso_b vdd vss sg13g2_and2_1
xsense_b8 rbl_b8 vref pch_b refg_b rblg_b az_b amp_b iso sao_b8 vdd vvdd vss sense_slice
xoutput_latch_b8 rdq_b8 sao_b8 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b8 rd_b8 rdq_b8 iso_b vdd vss sg13g2_and2_1
xcolumn9 vdd vss wbl9 wblb9 rbl9 rbl_b9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register9 wdq9 ck wd9 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite9 wfire wdq9 wbl9 wblb9 vvdd vss write_driver
xsense9 rbl9 vref pch refg rblg az amp iso sao9 vdd vvdd vss sense_slice
xoutput_latch9 rdq9 sao9 le vvdd vss sg13g2_dlhq_1
xoutput_iso9 rd9 rdq9 iso_b vdd vss sg13g2_and2_1
xsense_b9 rbl_b9 vref pch_b refg_b rblg_b az_b amp_b iso sao_b9 vdd vvdd vss sense_slice
xoutput_latch_b9 rdq_b9 sao_b9 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b9 rd_b9 rdq_b9 iso_b vdd vss sg13g2_and2_1
xcolumn10 vdd vss wbl10 wblb10 rbl10 rbl_b10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register10 wdq10 ck wd10 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite10 wfire wdq10 wbl10 wblb10 vvdd vss write_driver
xsense10 rbl10 vref pch refg rblg az amp iso sao10 vdd vvdd vss sense_slice
xoutput_latch10 rdq10 sao10 le vvdd vss sg13g2_dlhq_1
xoutput_iso10 rd10 rdq10 iso_b vdd vss sg13g2_and2_1
xsense_b10 rbl_b10 vref pch_b refg_b rblg_b az_b amp_b iso sao_b10 vdd vvdd vss sense_slice
xoutput_latch_b10 rdq_b10 sao_b10 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b10 rd_b10 rdq_b10 iso_b vdd vss sg13g2_and2_1
xcolumn11 vdd vss wbl11 wblb11 rbl11 rbl_b11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register11 wdq11 ck wd11 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite11 wfire wdq11 wbl11 wblb11 vvdd vss write_driver
xsense11 rbl11 vref pch refg rblg az amp iso sao11 vdd vvdd vss sense_slice
xoutput_latch11 rdq11 sao11 le vvdd vss sg13g2_dlhq_1
xoutput_iso11 rd11 rdq11 iso_b vdd vss sg13g2_and2_1
xsense_b11 rbl_b11 vref pch_b refg_b rblg_b az_b amp_b iso sao_b11 vdd vvdd vss sense_slice
xoutput_latch_b11 rdq_b11 sao_b11 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b11 rd_b11 rdq_b11 iso_b vdd vss sg13g2_and2_1
xcolumn12 vdd vss wbl12 wblb12 rbl12 rbl_b12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register12 wdq12 ck wd12 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite12 wfire wdq12 wbl12 wblb12 vvdd vss write_driver
xsense12 rbl12 vref pch refg rblg az amp iso sao12 vdd vvdd vss sense_slice
xoutput_latch12 rdq12 sao12 le vvdd vss sg13g2_dlhq_1
xoutput_iso12 rd12 rdq12 iso_b vdd vss sg13g2_and2_1
xsense_b12 rbl_b12 vref pch_b refg_b rblg_b az_b amp_b iso sao_b12 vdd vvdd vss sense_slice
xoutput_latch_b12 rdq_b12 sao_b12 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b12 rd_b12 rdq_b12 iso_b vdd vss sg13g2_and2_1
xcolumn13 vdd vss wbl13 wblb13 rbl13 rbl_b13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register13 wdq13 ck wd13 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite13 wfire wdq13 wbl13 wblb13 vvdd vss write_driver
xsense13 rbl13 vref pch refg rblg az amp iso sao13 vdd vvdd vss sense_slice
xoutput_latch13 rdq13 sao13 le vvdd vss sg13g2_dlhq_1
xoutput_iso13 rd13 rdq13 iso_b vdd vss sg13g2_and2_1
xsense_b13 rbl_b13 vref pch_b refg_b rblg_b az_b amp_b iso sao_b13 vdd vvdd vss sense_slice
xoutput_latch_b13 rdq_b13 sao_b13 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b13 rd_b13 rdq_b13 iso_b vdd vss sg13g2_and2_1
xcolumn14 vdd vss wbl14 wblb14 rbl14 rbl_b14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register14 wdq14 ck wd14 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite14 wfire wdq14 wbl14 wblb14 vvdd vss write_driver
xsense14 rbl14 vref pch refg rblg az amp iso sao14 vdd vvdd vss sense_slice
xoutput_latch14 rdq14 sao14 le vvdd vss sg13g2_dlhq_1
xoutput_iso14 rd14 rdq14 iso_b vdd vss sg13g2_and2_1
xsense_b14 rbl_b14 vref pch_b refg_b rblg_b az_b amp_b iso sao_b14 vdd vvdd vss sense_slice
xoutput_latch_b14 rdq_b14 sao_b14 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b14 rd_b14 rdq_b14 iso_b vdd vss sg13g2_and2_1
xcolumn15 vdd vss wbl15 wblb15 rbl15 rbl_b15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63 column
xwd_register15 wdq15 ck wd15 vvdd vvdd vss sg13g2_dfrbpq_1
xwrite15 wfire wdq15 wbl15 wblb15 vvdd vss write_driver
xsense15 rbl15 vref pch refg rblg az amp iso sao15 vdd vvdd vss sense_slice
xoutput_latch15 rdq15 sao15 le vvdd vss sg13g2_dlhq_1
xoutput_iso15 rd15 rdq15 iso_b vdd vss sg13g2_and2_1
xsense_b15 rbl_b15 vref pch_b refg_b rblg_b az_b amp_b iso sao_b15 vdd vvdd vss sense_slice
xoutput_latch_b15 rdq_b15 sao_b15 le_b vvdd vss sg13g2_dlhq_1
xoutput_iso_b15 rd_b15 rdq_b15 iso_b vdd vss sg13g2_and2_1
.ends regfile
