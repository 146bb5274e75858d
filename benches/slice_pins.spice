* supplies, pin drivers and options of the critical slice benches

* KLU and a looser reltol make the slice runs about three times faster; the block benches keep reltol 1e-4
.option klu reltol=1e-3

.include $ROOT/cells/column.spice
.include $ROOT/build/rtl/wake_sequencer.spice
.include $ROOT/cells/regfile_slice.spice

* supplies
vdd vdd 0 {vdd}
vdd_col vdd_col 0 {vdd}
vref_source vref_source 0 {vdd-0.13}
* largest vref source resistance that the datasheet allows
rvref vref_source vref 2k

* pins driven through a real source impedance
rclk clk_source clk 200
rpd pd_source pd 200
rrst rst_n_source rst_n 200
rre re_source re 200
rra0 ra0_source ra0 200
rra1 ra1_source ra1 200
rra2 ra2_source ra2 200
rra3 ra3_source ra3 200
rra4 ra4_source ra4 200
rra5 ra5_source ra5 200
rwe we_source we 200
rwa0 wa0_source wa0 200
rwa1 wa1_source wa1 200
rwa2 wa2_source wa2 200
rwa3 wa3_source wa3 200
rwa4 wa4_source wa4 200
rwa5 wa5_source wa5 200
rwd wd_source wd 200
rre_b re_b_source re_b 200
rra_b0 ra_b0_source ra_b0 200
rra_b1 ra_b1_source ra_b1 200
rra_b2 ra_b2_source ra_b2 200
rra_b3 ra_b3_source ra_b3 200
rra_b4 ra_b4_source ra_b4 200
rra_b5 ra_b5_source ra_b5 200
