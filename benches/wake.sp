wake: sleep with an access in flight, vvdd discharged, wake and read on ready, twice
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(rd_b) v(vdd) v(ready) v(pd) v(xslice.vvdd) i(vdd)
.include $ROOT/benches/wake_stimulus.spice
.end
