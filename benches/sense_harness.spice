* sense slice on the macro's own phase generator, header and reference decoupling, shared by the slice benches

* KLU finds the operating point of the header and the phase chain where the sparse solver fails
.option klu

.include $ROOT/cells/regfile_slice.spice

* supplies, the gated rail through the header
vdd vdd 0 {vdd}
vheader_on header_on 0 {vdd}
xheader header_on header_on 0 vref vdd vvdd 0 header

* reference through the largest source resistance that the datasheet allows
vref_source vref_source 0 {vdd-0.13}
rvref vref_source vref 2k

* pins through a real source impedance
rclk clk_source clk 200
rre re_source re 200

* read enable path and phase generator, awake and with no write
xre_gate re_ready re vvdd vvdd 0 sg13g2_and2_1
xre_latch re_l re_ready ck vvdd vvdd 0 sg13g2_dllrq_1
xphase clk re_l 0 vvdd ck en_r en_w wfire pch refg rblg az amp le vvdd 0 phase_generator

* loads of the slices and output latches that a slice bench does not build
xload_pch pch vvdd 0 phase_load
xload_refg refg vvdd 0 phase_load
xload_rblg rblg vvdd 0 phase_load
xload_az az vvdd 0 phase_load
xload_amp amp vvdd 0 phase_load
xload_le le vvdd 0 phase_load count=16
xload_ck ck vvdd 0 phase_load count=31
xload_wfire wfire vvdd 0 phase_load count=16
