* stimulus of the model_read bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0} 0.950n {vdd*0} 1.050n {vdd*1} 5.950n {vdd*1} 6.050n {vdd*0} 10.950n {vdd*0} 11.050n {vdd*1} 15.950n {vdd*1} 16.050n {vdd*0} 20.950n {vdd*0} 21.050n {vdd*1} 25.950n {vdd*1} 26.050n {vdd*0} 30.950n {vdd*0} 31.050n {vdd*1} 35.950n {vdd*1} 36.050n {vdd*0} 40.950n {vdd*0} 41.050n {vdd*1} 45.950n {vdd*1} 46.050n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*0})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 0.200n {vdd*0} 0.300n {vdd*1})
vre_source re_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
vra0_source ra0_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra1_source ra1_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
vra2_source ra2_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
vra3_source ra3_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
vra4_source ra4_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
vra5_source ra5_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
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
.ic v(xslice.xcolumn.xcell62.q)={vdd} v(xslice.xcolumn.xcell62.qb)=0
.ic v(xslice.xcolumn.xcell63.q)=0 v(xslice.xcolumn.xcell63.qb)={vdd}
.ic v(xslice.xcolumn.xidle0.q)=0 v(xslice.xcolumn.xidle0.qb)={vdd}
.ic v(xslice.xcolumn.xidle1.q)=0 v(xslice.xcolumn.xidle1.qb)={vdd}
.ic v(xslice.xcolumn.xidle2.q)=0 v(xslice.xcolumn.xidle2.qb)={vdd}
.ic v(xslice.xcolumn.xidle3.q)=0 v(xslice.xcolumn.xidle3.qb)={vdd}


.tran 50p 40.750n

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
let bits_read = 0
let bits_wrong = 0
let hold_wrong = 0
let access_ns = 0
let access_count = 0
let rd_before0 = -1e9
meas tran rd_before0 find v(rd) at=21.000n
if rd_before0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early0 = -1e9
meas tran rd_early0 find v(rd) at=25.000n
if rd_early0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late0 = -1e9
meas tran rd_late0 find v(rd) at=30.500n
if rd_late0 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early0 < half | rd_late0 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before0 < half
    let clock0 = -1e9
    meas tran clock0 when v(clk)=$&half rise=1 from=20.000n
    if clock0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid0 = -1e9
    meas tran rd_valid0 when v(rd)=$&half cross=1 from=21.000n
    if rd_valid0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access0 = (rd_valid0 - clock0) * 1e9
    let access_count = access_count + 1
    if access0 > access_ns
      let access_ns = access0
    end
  end
end
let bits_read = bits_read + 1
let rd_before1 = -1e9
meas tran rd_before1 find v(rd) at=31.000n
if rd_before1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early1 = -1e9
meas tran rd_early1 find v(rd) at=35.000n
if rd_early1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late1 = -1e9
meas tran rd_late1 find v(rd) at=40.500n
if rd_late1 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early1 > half | rd_late1 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before1 > half
    let clock1 = -1e9
    meas tran clock1 when v(clk)=$&half rise=1 from=30.000n
    if clock1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid1 = -1e9
    meas tran rd_valid1 when v(rd)=$&half cross=1 from=31.000n
    if rd_valid1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access1 = (rd_valid1 - clock1) * 1e9
    let access_count = access_count + 1
    if access1 > access_ns
      let access_ns = access1
    end
  end
end
let bits_read = bits_read + 1
let bits_wrong = bits_wrong + hold_wrong
echo measure_failures = $&measure_failures
if measure_failures = 0
  echo bits_read = $&bits_read
  echo bits_wrong = $&bits_wrong
  echo hold_wrong = $&hold_wrong
  echo access_count = $&access_count
  if access_count > 0
    echo access_ns = $&access_ns
  end
end
.endc
