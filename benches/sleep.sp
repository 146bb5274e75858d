sleep: critical slice asleep with vvdd discharged, supply and vref pin currents
.include $ROOT/benches/harness.spice
.save v(vdd) v(xslice.vvdd) i(vdd) i(vdd_col) i(vref_source)
.include $ROOT/benches/sleep_stimulus.spice
.end
