model block: transistor read of the far rows on the critical slice, for the agreement of the model
.include $ROOT/benches/harness.spice
.save v(clk) v(rd) v(vdd)
.include $ROOT/benches/model_read_stimulus.spice
.end
