* phase generator: one delay chain from the buffered clock sets every edge of the cycle

.subckt phase_stage a y vvdd vss
* long channel sets about 120 ps a stage at tt and tracks the logic over corners
xn y a vss vss sg13_lv_nmos w=0.3u l=0.4u
xp y a vvdd vvdd sg13_lv_pmos w=0.6u l=0.4u
.ends phase_stage

.subckt phase_generator clk re_l we_q wl_en ck en_r en_w wfire pch refg rblg az amp le vvdd vss

* clock buffer, also clocks the input registers
xckin ckb clk vvdd vss sg13g2_inv_2
xckout ck ckb vvdd vss sg13g2_inv_8

* delay chain
xs1 ck c1 vvdd vss phase_stage
xs2 c1 c2 vvdd vss phase_stage
xs3 c2 c3 vvdd vss phase_stage
xs4 c3 c4 vvdd vss phase_stage
xs5 c4 c5 vvdd vss phase_stage
xs6 c5 c6 vvdd vss phase_stage
xs7 c6 c7 vvdd vss phase_stage
xs8 c7 c8 vvdd vss phase_stage
xs9 c8 c9 vvdd vss phase_stage
xs10 c9 c10 vvdd vss phase_stage
xs11 c10 c11 vvdd vss phase_stage
xs12 c11 c12 vvdd vss phase_stage
xs13 c12 c13 vvdd vss phase_stage

* taps, squared up by kit gates
xtb d_fire c1 vvdd vss sg13g2_inv_1
xtc d_release c2 vvdd vss sg13g2_buf_1
xtp d_park c4 vvdd vss sg13g2_inv_1
xtd1 d_sample_b c5 vvdd vss sg13g2_buf_1
xtd2 d_sample c5 vvdd vss sg13g2_inv_1
xtd3 d_sample_late_b d_sample vvdd vss sg13g2_inv_1
xtd4 d_sample_later d_sample_late_b vvdd vss sg13g2_inv_1
xtd5 d_sample_last_b d_sample_later vvdd vss sg13g2_inv_1
* amp rises seven stages after the sample instant, since both inverters integrate the coupled
* step against the drawn load on out and outb and that gain sets the offset. It still falls three
* stages after auto-zero starts, to leave the auto-zero its whole window.
xte d_amp_b c12 c8 vvdd vss sg13g2_nand2_1
xtf d_latch c13 vvdd vss sg13g2_inv_1

* wordline windows, held off by the sequencer until the rail is up
* The read window closes three long stages after the clock rise. A read of a 0 needs a few hundred mV of
* bitline swing, and a wordline held to the clock fall takes the bitline to ground, which the precharge
* then restores from vdd. The pulse has its own short chain, started only in read cycles, so the main
* chain's taps keep their load.
xwlcut0 wl_cut0 ck re_l vvdd vss sg13g2_nand2_1
xwlcut1 wl_cut0 wl_cut1 vvdd vss phase_stage
xwlcut2 wl_cut1 wl_cut2 vvdd vss phase_stage
xwlcut3 wl_cut2 wl_cut3 vvdd vss phase_stage
xwlcut4 wl_open wl_cut3 vvdd vss sg13g2_inv_1
xenr en_r_raw ck re_l wl_en wl_open vvdd vss sg13g2_and4_1
xbenr en_r en_r_raw vvdd vss sg13g2_buf_4
xenw en_w_raw ck we_q wl_en vvdd vss sg13g2_and3_1
xbenw en_w en_w_raw vvdd vss sg13g2_buf_4

* write fire, then rbl release from the same chain
* the fire is not cut at the clock fall, so it outlasts the write wordline, which falls a decoder delay later
xfire wfire_raw d_fire we_q vvdd vss sg13g2_and2_1
xbfire wfire wfire_raw vvdd vss sg13g2_buf_4
xrel pch_raw ck d_release re_l vvdd vss sg13g2_nand3_1
xbrel pch pch_raw vvdd vss sg13g2_buf_4

* precharge phase, from the clock fall before a read to the sample instant
* The window opens on the chain's falling wave, after the output latch has closed, and
* closes on its rising wave, so auto-zero gets half a period at every corner. The rbl
* gate turns off before the reference gate turns on, and turns on again only after the
* reference gate has turned off.
xaz az_raw re_l d_sample_b vvdd vss sg13g2_and2_1
xbaz az az_raw vvdd vss sg13g2_buf_4
xref refg_raw re_l d_sample_late_b vvdd vss sg13g2_and2_1
xbref refg refg_raw vvdd vss sg13g2_buf_4
xrblg rblg_raw d_park d_sample_last_b re_l vvdd vss sg13g2_o21ai_1
xbrblg rblg rblg_raw vvdd vss sg13g2_buf_4

* amplify, and output latch window
* the latch opens after auto-zero has started, so the four nodes first equalize, which
* erases the last read at every corner but ss cold
xamp amp_raw re_l d_amp_b vvdd vss sg13g2_nand2_1
xbamp amp amp_raw vvdd vss sg13g2_buf_4
xle le_raw ck re_l d_latch vvdd vss sg13g2_and3_1
xble le le_raw vvdd vss sg13g2_buf_4
.ends phase_generator
