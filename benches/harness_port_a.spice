* critical slice without port b, with its supplies, pin drivers and rd load, for the model bench's read of port a
.include $ROOT/benches/slice_pins.spice

xslice clk pd rst_n re ra0 ra1 ra2 ra3 ra4 ra5 we wa0 wa1 wa2 wa3 wa4 wa5 wd rd ready vref vdd vdd_col 0 regfile_slice_port_a
* rd pin load
crd rd 0 20f
