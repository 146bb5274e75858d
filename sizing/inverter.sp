sg13_lv inverter delay and trip point tables
.csparam vdd={vdd}
.param wn=0.3u ratio=2 fanout=4

.subckt table_inverter in out vdd vss wn=0.3u ratio=2
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wn*ratio} l=0.13u
.ends

vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)

* shaping stage, device under test, fanout load and its own load
xshape src in vdd 0 table_inverter wn={wn} ratio={ratio}
xdut in out vdd 0 table_inverter wn={wn} ratio={ratio}
xload out far vdd 0 table_inverter wn={wn*fanout} ratio={ratio}
xfar far farther vdd 0 table_inverter wn={wn*fanout*fanout} ratio={ratio}

* self-biased copy for the trip point
xtrip trip trip vdd 0 table_inverter wn={wn} ratio={ratio}

.control
set num_threads=1
set wr_vecnames
setplot const
let half = const.vdd/2
let rows = 36
let col_wn = vector(rows)
let col_ratio = vector(rows)
let col_fanout = vector(rows)
let col_tphl = vector(rows)
let col_tplh = vector(rows)
let col_trip = vector(rows)
let row = 0
foreach wn 0.3 0.6 1.2
  foreach ratio 1 1.5 2 3
    foreach fanout 1 4 8
      alterparam wn = {$wn*1e-6}
      alterparam ratio = $ratio
      alterparam fanout = $fanout
      reset
      op
      set trip_now = "$&v(trip)"
      destroy $curplot
      tran 1p 2.5n
      meas tran tphl trig v(in) val=$&const.half rise=1 targ v(out) val=$&const.half fall=1
      meas tran tplh trig v(in) val=$&const.half fall=1 targ v(out) val=$&const.half rise=1
      set tphl_now = "$&tphl"
      set tplh_now = "$&tplh"
      destroy $curplot
      setplot const
      let col_wn[row] = $wn
      let col_ratio[row] = $ratio
      let col_fanout[row] = $fanout
      let col_tphl[row] = $tphl_now
      let col_tplh[row] = $tplh_now
      let col_trip[row] = $trip_now
      let row = row + 1
    end
  end
end
setplot new
let row = vector(const.rows)
let wn_um = const.col_wn
let wp_wn = const.col_ratio
let fanout = const.col_fanout
let tphl = const.col_tphl
let tplh = const.col_tplh
let trip = const.col_trip
setscale row
set wr_singlescale
wrdata inverter.txt wn_um wp_wn fanout tphl tplh trip
let fo4_ps = 1e12*(tphl[19]+tplh[19])/2
echo "fo4_wn0p6_ratio2_ps = $&fo4_ps"
.endc
.end
