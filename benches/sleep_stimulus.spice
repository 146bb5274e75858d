* stimulus of the sleep bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*1})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 2.000n {vdd*0} 2.100n {vdd*1})
vre_source re_source 0 pwl(0.000n {vdd*0})
vra0_source ra0_source 0 pwl(0.000n {vdd*0})
vra1_source ra1_source 0 pwl(0.000n {vdd*0})
vra2_source ra2_source 0 pwl(0.000n {vdd*0})
vra3_source ra3_source 0 pwl(0.000n {vdd*0})
vra4_source ra4_source 0 pwl(0.000n {vdd*0})
vra5_source ra5_source 0 pwl(0.000n {vdd*0})
vwe_source we_source 0 pwl(0.000n {vdd*0})
vwa0_source wa0_source 0 pwl(0.000n {vdd*0})
vwa1_source wa1_source 0 pwl(0.000n {vdd*0})
vwa2_source wa2_source 0 pwl(0.000n {vdd*0})
vwa3_source wa3_source 0 pwl(0.000n {vdd*0})
vwa4_source wa4_source 0 pwl(0.000n {vdd*0})
vwa5_source wa5_source 0 pwl(0.000n {vdd*0})
vwd_source wd_source 0 pwl(0.000n {vdd*0})

.ic v(xslice.xcolumn.xcell0.q)=0 v(xslice.xcolumn.xcell0.qb)={vdd}
.ic v(xslice.xcolumn.xcell1.q)=0 v(xslice.xcolumn.xcell1.qb)={vdd}
.ic v(xslice.xcolumn.xcell2.q)=0 v(xslice.xcolumn.xcell2.qb)={vdd}
.ic v(xslice.xcolumn.xcell3.q)=0 v(xslice.xcolumn.xcell3.qb)={vdd}
.ic v(xslice.xcolumn.xcell4.q)=0 v(xslice.xcolumn.xcell4.qb)={vdd}
.ic v(xslice.xcolumn.xcell5.q)=0 v(xslice.xcolumn.xcell5.qb)={vdd}
.ic v(xslice.xcolumn.xcell6.q)=0 v(xslice.xcolumn.xcell6.qb)={vdd}
.ic v(xslice.xcolumn.xcell7.q)=0 v(xslice.xcolumn.xcell7.qb)={vdd}
.ic v(xslice.xcolumn.xcell8.q)=0 v(xslice.xcolumn.xcell8.qb)={vdd}
.ic v(xslice.xcolumn.xcell9.q)=0 v(xslice.xcolumn.xcell9.qb)={vdd}
.ic v(xslice.xcolumn.xcell10.q)=0 v(xslice.xcolumn.xcell10.qb)={vdd}
.ic v(xslice.xcolumn.xcell11.q)=0 v(xslice.xcolumn.xcell11.qb)={vdd}
.ic v(xslice.xcolumn.xcell12.q)=0 v(xslice.xcolumn.xcell12.qb)={vdd}
.ic v(xslice.xcolumn.xcell13.q)=0 v(xslice.xcolumn.xcell13.qb)={vdd}
.ic v(xslice.xcolumn.xcell14.q)=0 v(xslice.xcolumn.xcell14.qb)={vdd}
.ic v(xslice.xcolumn.xcell15.q)=0 v(xslice.xcolumn.xcell15.qb)={vdd}
.ic v(xslice.xcolumn.xcell16.q)=0 v(xslice.xcolumn.xcell16.qb)={vdd}
.ic v(xslice.xcolumn.xcell17.q)=0 v(xslice.xcolumn.xcell17.qb)={vdd}
.ic v(xslice.xcolumn.xcell18.q)=0 v(xslice.xcolumn.xcell18.qb)={vdd}
.ic v(xslice.xcolumn.xcell19.q)=0 v(xslice.xcolumn.xcell19.qb)={vdd}
.ic v(xslice.xcolumn.xcell20.q)=0 v(xslice.xcolumn.xcell20.qb)={vdd}
.ic v(xslice.xcolumn.xcell21.q)=0 v(xslice.xcolumn.xcell21.qb)={vdd}
.ic v(xslice.xcolumn.xcell22.q)=0 v(xslice.xcolumn.xcell22.qb)={vdd}
.ic v(xslice.xcolumn.xcell23.q)=0 v(xslice.xcolumn.xcell23.qb)={vdd}
.ic v(xslice.xcolumn.xcell24.q)=0 v(xslice.xcolumn.xcell24.qb)={vdd}
.ic v(xslice.xcolumn.xcell25.q)=0 v(xslice.xcolumn.xcell25.qb)={vdd}
.ic v(xslice.xcolumn.xcell26.q)=0 v(xslice.xcolumn.xcell26.qb)={vdd}
.ic v(xslice.xcolumn.xcell27.q)=0 v(xslice.xcolumn.xcell27.qb)={vdd}
.ic v(xslice.xcolumn.xcell28.q)=0 v(xslice.xcolumn.xcell28.qb)={vdd}
.ic v(xslice.xcolumn.xcell29.q)=0 v(xslice.xcolumn.xcell29.qb)={vdd}
.ic v(xslice.xcolumn.xcell30.q)=0 v(xslice.xcolumn.xcell30.qb)={vdd}
.ic v(xslice.xcolumn.xcell31.q)=0 v(xslice.xcolumn.xcell31.qb)={vdd}
.ic v(xslice.xcolumn.xcell32.q)=0 v(xslice.xcolumn.xcell32.qb)={vdd}
.ic v(xslice.xcolumn.xcell33.q)=0 v(xslice.xcolumn.xcell33.qb)={vdd}
.ic v(xslice.xcolumn.xcell34.q)=0 v(xslice.xcolumn.xcell34.qb)={vdd}
.ic v(xslice.xcolumn.xcell35.q)=0 v(xslice.xcolumn.xcell35.qb)={vdd}
.ic v(xslice.xcolumn.xcell36.q)=0 v(xslice.xcolumn.xcell36.qb)={vdd}
.ic v(xslice.xcolumn.xcell37.q)=0 v(xslice.xcolumn.xcell37.qb)={vdd}
.ic v(xslice.xcolumn.xcell38.q)=0 v(xslice.xcolumn.xcell38.qb)={vdd}
.ic v(xslice.xcolumn.xcell39.q)=0 v(xslice.xcolumn.xcell39.qb)={vdd}
.ic v(xslice.xcolumn.xcell40.q)=0 v(xslice.xcolumn.xcell40.qb)={vdd}
.ic v(xslice.xcolumn.xcell41.q)=0 v(xslice.xcolumn.xcell41.qb)={vdd}
.ic v(xslice.xcolumn.xcell42.q)=0 v(xslice.xcolumn.xcell42.qb)={vdd}
.ic v(xslice.xcolumn.xcell43.q)=0 v(xslice.xcolumn.xcell43.qb)={vdd}
.ic v(xslice.xcolumn.xcell44.q)=0 v(xslice.xcolumn.xcell44.qb)={vdd}
.ic v(xslice.xcolumn.xcell45.q)=0 v(xslice.xcolumn.xcell45.qb)={vdd}
.ic v(xslice.xcolumn.xcell46.q)=0 v(xslice.xcolumn.xcell46.qb)={vdd}
.ic v(xslice.xcolumn.xcell47.q)=0 v(xslice.xcolumn.xcell47.qb)={vdd}
.ic v(xslice.xcolumn.xcell48.q)=0 v(xslice.xcolumn.xcell48.qb)={vdd}
.ic v(xslice.xcolumn.xcell49.q)=0 v(xslice.xcolumn.xcell49.qb)={vdd}
.ic v(xslice.xcolumn.xcell50.q)=0 v(xslice.xcolumn.xcell50.qb)={vdd}
.ic v(xslice.xcolumn.xcell51.q)=0 v(xslice.xcolumn.xcell51.qb)={vdd}
.ic v(xslice.xcolumn.xcell52.q)=0 v(xslice.xcolumn.xcell52.qb)={vdd}
.ic v(xslice.xcolumn.xcell53.q)=0 v(xslice.xcolumn.xcell53.qb)={vdd}
.ic v(xslice.xcolumn.xcell54.q)=0 v(xslice.xcolumn.xcell54.qb)={vdd}
.ic v(xslice.xcolumn.xcell55.q)=0 v(xslice.xcolumn.xcell55.qb)={vdd}
.ic v(xslice.xcolumn.xcell56.q)=0 v(xslice.xcolumn.xcell56.qb)={vdd}
.ic v(xslice.xcolumn.xcell57.q)=0 v(xslice.xcolumn.xcell57.qb)={vdd}
.ic v(xslice.xcolumn.xcell58.q)=0 v(xslice.xcolumn.xcell58.qb)={vdd}
.ic v(xslice.xcolumn.xcell59.q)=0 v(xslice.xcolumn.xcell59.qb)={vdd}
.ic v(xslice.xcolumn.xcell60.q)=0 v(xslice.xcolumn.xcell60.qb)={vdd}
.ic v(xslice.xcolumn.xcell61.q)=0 v(xslice.xcolumn.xcell61.qb)={vdd}
.ic v(xslice.xcolumn.xcell62.q)=0 v(xslice.xcolumn.xcell62.qb)={vdd}
.ic v(xslice.xcolumn.xcell63.q)=0 v(xslice.xcolumn.xcell63.qb)={vdd}


.tran 1000p 152.000n

.control
set num_threads=1
run
let measure_failures = 0
let supply_level = -1e9
meas tran supply_level find v(vdd) at=0.5n
if supply_level = -1e9
  let measure_failures = measure_failures + 1
end
let half = supply_level/2
let i_vdd = -1e9
meas tran i_vdd avg i(vdd) from=92.000n to=151.000n
if i_vdd = -1e9
  let measure_failures = measure_failures + 1
end
let i_column = -1e9
meas tran i_column avg i(vdd_col) from=92.000n to=151.000n
if i_column = -1e9
  let measure_failures = measure_failures + 1
end
let i_vref = -1e9
meas tran i_vref avg i(vref_source) from=92.000n to=151.000n
if i_vref = -1e9
  let measure_failures = measure_failures + 1
end
let vvdd_asleep = -1e9
meas tran vvdd_asleep find v(xslice.vvdd) at=151.000n
if vvdd_asleep = -1e9
  let measure_failures = measure_failures + 1
end
let shared_ua = -i_vdd * 1e6
let column_ua = -i_column * 1e6
let vref_ua = -i_vref * 1e6
let sleep_ua = shared_ua + 16 * column_ua
let vvdd_asleep_mv = vvdd_asleep * 1e3
echo measure_failures = $&measure_failures
if measure_failures = 0
  echo shared_ua = $&shared_ua
  echo column_ua = $&column_ua
  echo vref_ua = $&vref_ua
  echo vvdd_asleep_mv = $&vvdd_asleep_mv
  echo sleep_ua = $&sleep_ua
end
.endc
