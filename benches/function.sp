function: checkerboard and inverse in eight rows of the critical column, each row read back while the next is written
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(vdd)
.include $ROOT/benches/function_stimulus.spice
.end
