function: checkerboard and inverse in eight rows of the critical column, read back while row 40 is written
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(vdd)
.include $ROOT/benches/function_stimulus.spice
.end
