model block: transistor read of the far rows on the critical slice without port b, for the agreement of the model
.include $ROOT/benches/harness_port_a.spice
.save v(clk) v(rd) v(vdd)
.include $ROOT/benches/model_read_stimulus.spice
.end
