power: a read every cycle at 100 MHz, alternating data
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(vdd) i(vdd) i(vdd_col) v(xslice.vvdd) v(xslice.vvdd_bit)
.include $ROOT/benches/power_stimulus.spice
.end
