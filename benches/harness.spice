* critical slice with its supplies, pin drivers and rd loads, shared by the slice benches
.include $ROOT/benches/slice_pins.spice

xslice clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd rd re_b ra_b0 ra_b1 ra_b2 ra_b3 ra_b4 ra_b5 rd_b ready vref vdd vdd_col 0 regfile_slice
* rd and rd_b pin loads
crd rd 0 20f
crd_b rd_b 0 20f
