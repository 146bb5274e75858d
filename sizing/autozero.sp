sg13_lv auto-zero loop at the trip point: the latch inverter pair and the switch conductance
.csparam vdd={vdd}
.param wn=0.45u wp=0.9u wf=0.6u li=0.3u lsw=0.5u
.param vcm=0.55

vdd vdd 0 {vdd}

* both inverters on one footer, each shorted in to out, give the trip point
xn1 trip trip foot 0 sg13_lv_nmos w={wn} l={li}
xp1 trip trip vdd vdd sg13_lv_pmos w={wp} l={li}
xn2 trip2 trip2 foot 0 sg13_lv_nmos w={wn} l={li}
xp2 trip2 trip2 vdd vdd sg13_lv_pmos w={wp} l={li}
xf foot vdd 0 0 sg13_lv_nmos w={wf} l=0.13u

* one inverter held at its trip point, its twin carrying the footer current
vin in 0 {vcm}
vout out 0 {vcm}
xn3 out in hfoot 0 sg13_lv_nmos w={wn} l={li}
xp3 out in vdd vdd sg13_lv_pmos w={wp} l={li}
xn4 twin twin hfoot 0 sg13_lv_nmos w={wn} l={li}
xp4 twin twin vdd vdd sg13_lv_pmos w={wp} l={li}
xf3 hfoot vdd 0 0 sg13_lv_nmos w={wf} l=0.13u

* 1 um transmission gate with 1 mV across it, swept in common mode
* The minimum-length twin shows the halo implant's shift: at mid-rail at ss cold it conducts
* about a tenth of the long gate.
vcm cm 0 0.55
vsw sw cm 1m
xsn cm vdd sw 0 sg13_lv_nmos w=1u l={lsw}
xsp cm 0 sw vdd sg13_lv_pmos w=1u l={lsw}
vshort short cm 1m
xshortn cm vdd short 0 sg13_lv_nmos w=1u l=0.13u
xshortp cm 0 short vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* trip point of the pair
op
let level = v(trip)
let level_up = v(trip) + 1e-3
set trip = "$&level"
set trip_up = "$&level_up"

* gm and output conductance of one inverter at its trip point
alter vin = $trip
alter vout = $trip
op
let held = i(vout)
set current_held = "$&held"
alter vin = $trip_up
op
let moved = i(vout)
set current_in = "$&moved"
alter vin = $trip
alter vout = $trip_up
op
let moved = i(vout)
set current_out = "$&moved"

* switch conductance per um against common mode
dc vcm 0.3 0.9 5m
let vcm = v(cm)
let gsw_us_um = -1e6 * i(vsw) / 1e-3
let gsw_short_us_um = -1e6 * i(vshort) / 1e-3
wrdata autozero_switch.txt vcm gsw_us_um gsw_short_us_um

* the minimum-length gate where net4 sits, at vref, for the rbl gate
let reference = vdd - 0.13
alter vcm = $&reference
op
let rbl_gate_us_um = -1e6 * i(vshort) / 1e-3

let trip_v = $trip
let gm_us = 1e6 * abs($current_in - $current_held) / 1e-3
let go_us = 1e6 * abs($current_out - $current_held) / 1e-3
echo "autozero_trip_v = $&trip_v"
echo "autozero_gm_us = $&gm_us"
echo "autozero_go_us = $&go_us"
echo "rbl_gate_us_um = $&rbl_gate_us_um"
.endc
.end
