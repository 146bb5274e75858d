macro: three words written after power-up, reset and wake, and read back on both ports, the first reads beside a write to another row

* the slice benches' solver options
.option klu reltol=1e-3

.include $ROOT/cells/column.spice
.include $ROOT/build/rtl/wake_sequencer.spice
.include $ROOT/cells/regfile.spice

* largest vref source resistance that the datasheet allows
rvref vref_source vref 2k

* pins driven through a real source impedance
rclk clk_source clk 200
rpd pd_source pd 200
rrst_n rst_n_source rst_n 200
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
rwd0 wd0_source wd0 200
rwd1 wd1_source wd1 200
rwd2 wd2_source wd2 200
rwd3 wd3_source wd3 200
rwd4 wd4_source wd4 200
rwd5 wd5_source wd5 200
rwd6 wd6_source wd6 200
rwd7 wd7_source wd7 200
rwd8 wd8_source wd8 200
rwd9 wd9_source wd9 200
rwd10 wd10_source wd10 200
rwd11 wd11_source wd11 200
rwd12 wd12_source wd12 200
rwd13 wd13_source wd13 200
rwd14 wd14_source wd14 200
rwd15 wd15_source wd15 200
rre_b re_b_source re_b 200
rra_b0 ra_b0_source ra_b0 200
rra_b1 ra_b1_source ra_b1 200
rra_b2 ra_b2_source ra_b2 200
rra_b3 ra_b3_source ra_b3 200
rra_b4 ra_b4_source ra_b4 200
rra_b5 ra_b5_source ra_b5 200

xmacro clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 re_b ra_b0 ra_b1 ra_b2 ra_b3 ra_b4 ra_b5 rd_b0 rd_b1 rd_b2 rd_b3 rd_b4 rd_b5 rd_b6 rd_b7 rd_b8 rd_b9 rd_b10 rd_b11 rd_b12 rd_b13 rd_b14 rd_b15 ready vref vdd 0 regfile

* rd and rd_b pin loads
crd0 rd0 0 20f
crd1 rd1 0 20f
crd2 rd2 0 20f
crd3 rd3 0 20f
crd4 rd4 0 20f
crd5 rd5 0 20f
crd6 rd6 0 20f
crd7 rd7 0 20f
crd8 rd8 0 20f
crd9 rd9 0 20f
crd10 rd10 0 20f
crd11 rd11 0 20f
crd12 rd12 0 20f
crd13 rd13 0 20f
crd14 rd14 0 20f
crd15 rd15 0 20f
crd_b0 rd_b0 0 20f
crd_b1 rd_b1 0 20f
crd_b2 rd_b2 0 20f
crd_b3 rd_b3 0 20f
crd_b4 rd_b4 0 20f
crd_b5 rd_b5 0 20f
crd_b6 rd_b6 0 20f
crd_b7 rd_b7 0 20f
crd_b8 rd_b8 0 20f
crd_b9 rd_b9 0 20f
crd_b10 rd_b10 0 20f
crd_b11 rd_b11 0 20f
crd_b12 rd_b12 0 20f
crd_b13 rd_b13 0 20f
crd_b14 rd_b14 0 20f
crd_b15 rd_b15 0 20f

.save v(clk) v(ready) v(vdd) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15) v(rd_b0) v(rd_b1) v(rd_b2) v(rd_b3) v(rd_b4) v(rd_b5) v(rd_b6) v(rd_b7) v(rd_b8) v(rd_b9) v(rd_b10) v(rd_b11) v(rd_b12) v(rd_b13) v(rd_b14) v(rd_b15)
.include $ROOT/benches/macro_stimulus.spice
.end
