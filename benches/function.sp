function: checkerboard and inverse in eight rows of the critical column, read back on both ports while the next row is written
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(rd_b) v(vdd) v(xslice.az_b) v(xslice.xreplica.fire) v(xslice.amp_chain_b) v(xslice.amp_b) v(xslice.rbl_b) v(vref) v(xslice.amp) v(xslice.rbl)
.include $ROOT/benches/function_stimulus.spice
.end
