power: a read every cycle at 100 MHz, alternating data, on port a and then on both ports
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(rd_b) v(vdd) i(vdd) i(vdd_col) v(xslice.vvdd) v(xslice.vvdd_bit)
.include $ROOT/benches/power_stimulus.spice
.end
