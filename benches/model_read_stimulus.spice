* stimulus of the model_read bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0} 0.950n {vdd*0} 1.050n {vdd*1} 5.950n {vdd*1} 6.050n {vdd*0} 10.950n {vdd*0} 11.050n {vdd*1} 15.950n {vdd*1} 16.050n {vdd*0} 20.950n {vdd*0} 21.050n {vdd*1} 25.950n {vdd*1} 26.050n {vdd*0} 30.950n {vdd*0} 31.050n {vdd*1} 35.950n {vdd*1} 36.050n {vdd*0} 40.950n {vdd*0} 41.050n {vdd*1} 45.950n {vdd*1} 46.050n {vdd*0} 50.950n {vdd*0} 51.050n {vdd*1} 55.950n {vdd*1} 56.050n {vdd*0} 60.950n {vdd*0} 61.050n {vdd*1} 65.950n {vdd*1} 66.050n {vdd*0} 70.950n {vdd*0} 71.050n {vdd*1} 75.950n {vdd*1} 76.050n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*0})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 2.000n {vdd*0} 2.100n {vdd*1})
vre_source re_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra0_source ra0_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 46.000n {vdd*1} 46.100n {vdd*0} 56.000n {vdd*0} 56.100n {vdd*1})
vra1_source ra1_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra2_source ra2_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra3_source ra3_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra4_source ra4_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra5_source ra5_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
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
.ic v(xslice.xcolumn.xcell62.q)={vdd} v(xslice.xcolumn.xcell62.qb)=0
.ic v(xslice.xcolumn.xcell63.q)=0 v(xslice.xcolumn.xcell63.qb)={vdd}


.tran 50p 70.750n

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
meas tran rd_before0 find v(rd) at=31.000n
if rd_before0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early0 = -1e9
meas tran rd_early0 find v(rd) at=35.000n
if rd_early0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late0 = -1e9
meas tran rd_late0 find v(rd) at=40.500n
if rd_late0 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early0 < half | rd_late0 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before0 < half
    let clock0 = -1e9
    meas tran clock0 when v(clk)=$&half rise=1 from=30.000n
    if clock0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid0 = -1e9
    meas tran rd_valid0 when v(rd)=$&half cross=1 from=31.000n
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
meas tran rd_before1 find v(rd) at=41.000n
if rd_before1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early1 = -1e9
meas tran rd_early1 find v(rd) at=45.000n
if rd_early1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late1 = -1e9
meas tran rd_late1 find v(rd) at=50.500n
if rd_late1 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early1 > half | rd_late1 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before1 > half
    let clock1 = -1e9
    meas tran clock1 when v(clk)=$&half rise=1 from=40.000n
    if clock1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid1 = -1e9
    meas tran rd_valid1 when v(rd)=$&half cross=1 from=41.000n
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
let rd_before2 = -1e9
meas tran rd_before2 find v(rd) at=51.000n
if rd_before2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early2 = -1e9
meas tran rd_early2 find v(rd) at=55.000n
if rd_early2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late2 = -1e9
meas tran rd_late2 find v(rd) at=60.500n
if rd_late2 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early2 < half | rd_late2 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before2 < half
    let clock2 = -1e9
    meas tran clock2 when v(clk)=$&half rise=1 from=50.000n
    if clock2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid2 = -1e9
    meas tran rd_valid2 when v(rd)=$&half cross=1 from=51.000n
    if rd_valid2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access2 = (rd_valid2 - clock2) * 1e9
    let access_count = access_count + 1
    if access2 > access_ns
      let access_ns = access2
    end
  end
end
let bits_read = bits_read + 1
let rd_before3 = -1e9
meas tran rd_before3 find v(rd) at=61.000n
if rd_before3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early3 = -1e9
meas tran rd_early3 find v(rd) at=65.000n
if rd_early3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late3 = -1e9
meas tran rd_late3 find v(rd) at=70.500n
if rd_late3 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early3 > half | rd_late3 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before3 > half
    let clock3 = -1e9
    meas tran clock3 when v(clk)=$&half rise=1 from=60.000n
    if clock3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid3 = -1e9
    meas tran rd_valid3 when v(rd)=$&half cross=1 from=61.000n
    if rd_valid3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access3 = (rd_valid3 - clock3) * 1e9
    let access_count = access_count + 1
    if access3 > access_ns
      let access_ns = access3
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
