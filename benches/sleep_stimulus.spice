* stimulus of the sleep bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*1})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 0.200n {vdd*0} 0.300n {vdd*1})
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
vre_b_source re_b_source 0 pwl(0.000n {vdd*0})
vra_b0_source ra_b0_source 0 pwl(0.000n {vdd*0})
vra_b1_source ra_b1_source 0 pwl(0.000n {vdd*0})
vra_b2_source ra_b2_source 0 pwl(0.000n {vdd*0})
vra_b3_source ra_b3_source 0 pwl(0.000n {vdd*0})
vra_b4_source ra_b4_source 0 pwl(0.000n {vdd*0})
vra_b5_source ra_b5_source 0 pwl(0.000n {vdd*0})

.ic v(xslice.xcolumn.xcell0.q)=0 v(xslice.xcolumn.xcell0.qb)={vdd}
.ic v(xslice.xcolumn.xcell1.q)=0 v(xslice.xcolumn.xcell1.qb)={vdd}
.ic v(xslice.xcolumn.xcell5.q)=0 v(xslice.xcolumn.xcell5.qb)={vdd}
.ic v(xslice.xcolumn.xcell6.q)=0 v(xslice.xcolumn.xcell6.qb)={vdd}
.ic v(xslice.xcolumn.xcell7.q)=0 v(xslice.xcolumn.xcell7.qb)={vdd}
.ic v(xslice.xcolumn.xcell8.q)=0 v(xslice.xcolumn.xcell8.qb)={vdd}
.ic v(xslice.xcolumn.xcell31.q)=0 v(xslice.xcolumn.xcell31.qb)={vdd}
.ic v(xslice.xcolumn.xcell32.q)=0 v(xslice.xcolumn.xcell32.qb)={vdd}
.ic v(xslice.xcolumn.xcell40.q)=0 v(xslice.xcolumn.xcell40.qb)={vdd}
.ic v(xslice.xcolumn.xcell62.q)=0 v(xslice.xcolumn.xcell62.qb)={vdd}
.ic v(xslice.xcolumn.xcell63.q)=0 v(xslice.xcolumn.xcell63.qb)={vdd}
.ic v(xslice.xcolumn.xidle0.q)=0 v(xslice.xcolumn.xidle0.qb)={vdd}
.ic v(xslice.xcolumn.xidle1.q)=0 v(xslice.xcolumn.xidle1.qb)={vdd}
.ic v(xslice.xcolumn.xidle2.q)=0 v(xslice.xcolumn.xidle2.qb)={vdd}
.ic v(xslice.xcolumn.xidle3.q)=0 v(xslice.xcolumn.xidle3.qb)={vdd}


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
