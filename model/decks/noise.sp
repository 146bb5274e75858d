model block: noise of the sense slice held in its precharge phase, for the kT/C estimate

* the auto-zero switches closed, the reference gate on, the rbl gate off
* Noise below the clock rate is left out, because the auto-zero of every access removes it.
vdd vdd 0 {vdd}
vvdd vvdd 0 {vdd}
vrbl rbl 0 {vdd}
vphase_high high 0 {vdd}
vref_source vref_source 0 dc {vdd - 0.13} ac 1
rvref vref_source vref 2k
cdecouple vref 0 10p
xslice rbl vref high high 0 high 0 0 sao vdd vvdd 0 sense_slice

.control
set num_threads=1
op
let trip_inl = v(xslice.inl)
let trip_inr = v(xslice.inr)
echo trip_inl = $&trip_inl
echo trip_inr = $&trip_inr
noise v(xslice.inl) vref_source dec 20 10e6 1e12
setplot noise2
let noise_inl = onoise_total
echo noise_inl = $&noise_inl
setplot const
noise v(xslice.inr) vref_source dec 20 10e6 1e12
setplot noise4
let noise_inr = onoise_total
echo noise_inr = $&noise_inr
.endc

.end
