* stimulus of the wake bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0} 0.950n {vdd*0} 1.050n {vdd*1} 5.950n {vdd*1} 6.050n {vdd*0} 10.950n {vdd*0} 11.050n {vdd*1} 15.950n {vdd*1} 16.050n {vdd*0} 20.950n {vdd*0} 21.050n {vdd*1} 25.950n {vdd*1} 26.050n {vdd*0} 30.950n {vdd*0} 31.050n {vdd*1} 35.950n {vdd*1} 36.050n {vdd*0} 40.950n {vdd*0} 41.050n {vdd*1} 45.950n {vdd*1} 46.050n {vdd*0} 50.950n {vdd*0} 51.050n {vdd*1} 55.950n {vdd*1} 56.050n {vdd*0} 60.950n {vdd*0} 61.050n {vdd*1} 65.950n {vdd*1} 66.050n {vdd*0} 70.950n {vdd*0} 71.050n {vdd*1} 75.950n {vdd*1} 76.050n {vdd*0} 80.950n {vdd*0} 81.050n {vdd*1} 85.950n {vdd*1} 86.050n {vdd*0} 90.950n {vdd*0} 91.050n {vdd*1} 95.950n {vdd*1} 96.050n {vdd*0} 100.950n {vdd*0} 101.050n {vdd*1} 105.950n {vdd*1} 106.050n {vdd*0} 110.950n {vdd*0} 111.050n {vdd*1} 115.950n {vdd*1} 116.050n {vdd*0} 120.950n {vdd*0} 121.050n {vdd*1} 125.950n {vdd*1} 126.050n {vdd*0} 130.950n {vdd*0} 131.050n {vdd*1} 135.950n {vdd*1} 136.050n {vdd*0} 140.950n {vdd*0} 141.050n {vdd*1} 145.950n {vdd*1} 146.050n {vdd*0} 150.950n {vdd*0} 151.050n {vdd*1} 155.950n {vdd*1} 156.050n {vdd*0} 160.950n {vdd*0} 161.050n {vdd*1} 165.950n {vdd*1} 166.050n {vdd*0} 170.950n {vdd*0} 171.050n {vdd*1} 175.950n {vdd*1} 176.050n {vdd*0} 180.950n {vdd*0} 181.050n {vdd*1} 185.950n {vdd*1} 186.050n {vdd*0} 190.950n {vdd*0} 191.050n {vdd*1} 195.950n {vdd*1} 196.050n {vdd*0} 200.950n {vdd*0} 201.050n {vdd*1} 205.950n {vdd*1} 206.050n {vdd*0} 210.950n {vdd*0} 211.050n {vdd*1} 215.950n {vdd*1} 216.050n {vdd*0} 220.950n {vdd*0} 221.050n {vdd*1} 225.950n {vdd*1} 226.050n {vdd*0} 230.950n {vdd*0} 231.050n {vdd*1} 235.950n {vdd*1} 236.050n {vdd*0} 240.950n {vdd*0} 241.050n {vdd*1} 245.950n {vdd*1} 246.050n {vdd*0} 250.950n {vdd*0} 251.050n {vdd*1} 255.950n {vdd*1} 256.050n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 91.300n {vdd*1} 91.400n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 210.000n {vdd*1} 210.100n {vdd*0})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 0.200n {vdd*0} 0.300n {vdd*1})
vre_source re_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra0_source ra0_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1})
vra1_source ra1_source 0 pwl(0.000n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 226.000n {vdd*0} 226.100n {vdd*1})
vra2_source ra2_source 0 pwl(0.000n {vdd*0} 116.000n {vdd*0} 116.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 226.000n {vdd*0} 226.100n {vdd*1})
vra3_source ra3_source 0 pwl(0.000n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1})
vra4_source ra4_source 0 pwl(0.000n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1})
vra5_source ra5_source 0 pwl(0.000n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1})
vwe_source we_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwa0_source wa0_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwa1_source wa1_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwa2_source wa2_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwa3_source wa3_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwa4_source wa4_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwa5_source wa5_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vwd_source wd_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0})
vre_b_source re_b_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1})
vra_b0_source ra_b0_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0})
vra_b1_source ra_b1_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1})
vra_b2_source ra_b2_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1})
vra_b3_source ra_b3_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0})
vra_b4_source ra_b4_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0})
vra_b5_source ra_b5_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0})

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
.ic v(xslice.xcolumn.xcell63.q)={vdd} v(xslice.xcolumn.xcell63.qb)=0
.ic v(xslice.xcolumn.xidle0.q)=0 v(xslice.xcolumn.xidle0.qb)={vdd}
.ic v(xslice.xcolumn.xidle1.q)=0 v(xslice.xcolumn.xidle1.qb)={vdd}
.ic v(xslice.xcolumn.xidle2.q)=0 v(xslice.xcolumn.xidle2.qb)={vdd}
.ic v(xslice.xcolumn.xidle3.q)=0 v(xslice.xcolumn.xidle3.qb)={vdd}


.tran 50p 250.750n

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
meas tran rd_before1 find v(rd) at=121.000n
if rd_before1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early1 = -1e9
meas tran rd_early1 find v(rd) at=125.000n
if rd_early1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late1 = -1e9
meas tran rd_late1 find v(rd) at=130.500n
if rd_late1 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early1 < half | rd_late1 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before1 < half
    let clock1 = -1e9
    meas tran clock1 when v(clk)=$&half rise=1 from=120.000n
    if clock1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid1 = -1e9
    meas tran rd_valid1 when v(rd)=$&half cross=1 from=121.000n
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
meas tran rd_before2 find v(rd) at=131.000n
if rd_before2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early2 = -1e9
meas tran rd_early2 find v(rd) at=135.000n
if rd_early2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late2 = -1e9
meas tran rd_late2 find v(rd) at=140.500n
if rd_late2 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early2 < half | rd_late2 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before2 < half
    let clock2 = -1e9
    meas tran clock2 when v(clk)=$&half rise=1 from=130.000n
    if clock2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid2 = -1e9
    meas tran rd_valid2 when v(rd)=$&half cross=1 from=131.000n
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
meas tran rd_before3 find v(rd) at=141.000n
if rd_before3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early3 = -1e9
meas tran rd_early3 find v(rd) at=145.000n
if rd_early3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late3 = -1e9
meas tran rd_late3 find v(rd) at=150.500n
if rd_late3 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early3 < half | rd_late3 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before3 < half
    let clock3 = -1e9
    meas tran clock3 when v(clk)=$&half rise=1 from=140.000n
    if clock3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid3 = -1e9
    meas tran rd_valid3 when v(rd)=$&half cross=1 from=141.000n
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
let rd_before4 = -1e9
meas tran rd_before4 find v(rd) at=231.000n
if rd_before4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early4 = -1e9
meas tran rd_early4 find v(rd) at=235.000n
if rd_early4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late4 = -1e9
meas tran rd_late4 find v(rd) at=240.500n
if rd_late4 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early4 > half | rd_late4 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before4 > half
    let clock4 = -1e9
    meas tran clock4 when v(clk)=$&half rise=1 from=230.000n
    if clock4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid4 = -1e9
    meas tran rd_valid4 when v(rd)=$&half cross=1 from=231.000n
    if rd_valid4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access4 = (rd_valid4 - clock4) * 1e9
    let access_count = access_count + 1
    if access4 > access_ns
      let access_ns = access4
    end
  end
end
let bits_read = bits_read + 1
let rd_before5 = -1e9
meas tran rd_before5 find v(rd) at=241.000n
if rd_before5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early5 = -1e9
meas tran rd_early5 find v(rd) at=245.000n
if rd_early5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late5 = -1e9
meas tran rd_late5 find v(rd) at=250.500n
if rd_late5 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early5 < half | rd_late5 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before5 < half
    let clock5 = -1e9
    meas tran clock5 when v(clk)=$&half rise=1 from=240.000n
    if clock5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid5 = -1e9
    meas tran rd_valid5 when v(rd)=$&half cross=1 from=241.000n
    if rd_valid5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access5 = (rd_valid5 - clock5) * 1e9
    let access_count = access_count + 1
    if access5 > access_ns
      let access_ns = access5
    end
  end
end
let bits_read = bits_read + 1
let bits_wrong = bits_wrong + hold_wrong
let bits_read_b = 0
let bits_wrong_b = 0
let hold_wrong_b = 0
let access_ns_b = 0
let access_count_b = 0
let rd_before_b0 = -1e9
meas tran rd_before_b0 find v(rd_b) at=31.000n
if rd_before_b0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b0 = -1e9
meas tran rd_early_b0 find v(rd_b) at=35.000n
if rd_early_b0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b0 = -1e9
meas tran rd_late_b0 find v(rd_b) at=40.500n
if rd_late_b0 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b0 < half | rd_late_b0 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b0 < half
    let clock_b0 = -1e9
    meas tran clock_b0 when v(clk)=$&half rise=1 from=30.000n
    if clock_b0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b0 = -1e9
    meas tran rd_valid_b0 when v(rd_b)=$&half cross=1 from=31.000n
    if rd_valid_b0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b0 = (rd_valid_b0 - clock_b0) * 1e9
    let access_count_b = access_count_b + 1
    if access_b0 > access_ns_b
      let access_ns_b = access_b0
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b1 = -1e9
meas tran rd_before_b1 find v(rd_b) at=121.000n
if rd_before_b1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b1 = -1e9
meas tran rd_early_b1 find v(rd_b) at=125.000n
if rd_early_b1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b1 = -1e9
meas tran rd_late_b1 find v(rd_b) at=130.500n
if rd_late_b1 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b1 < half | rd_late_b1 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b1 < half
    let clock_b1 = -1e9
    meas tran clock_b1 when v(clk)=$&half rise=1 from=120.000n
    if clock_b1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b1 = -1e9
    meas tran rd_valid_b1 when v(rd_b)=$&half cross=1 from=121.000n
    if rd_valid_b1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b1 = (rd_valid_b1 - clock_b1) * 1e9
    let access_count_b = access_count_b + 1
    if access_b1 > access_ns_b
      let access_ns_b = access_b1
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b2 = -1e9
meas tran rd_before_b2 find v(rd_b) at=131.000n
if rd_before_b2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b2 = -1e9
meas tran rd_early_b2 find v(rd_b) at=135.000n
if rd_early_b2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b2 = -1e9
meas tran rd_late_b2 find v(rd_b) at=140.500n
if rd_late_b2 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b2 < half | rd_late_b2 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b2 < half
    let clock_b2 = -1e9
    meas tran clock_b2 when v(clk)=$&half rise=1 from=130.000n
    if clock_b2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b2 = -1e9
    meas tran rd_valid_b2 when v(rd_b)=$&half cross=1 from=131.000n
    if rd_valid_b2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b2 = (rd_valid_b2 - clock_b2) * 1e9
    let access_count_b = access_count_b + 1
    if access_b2 > access_ns_b
      let access_ns_b = access_b2
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b3 = -1e9
meas tran rd_before_b3 find v(rd_b) at=141.000n
if rd_before_b3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b3 = -1e9
meas tran rd_early_b3 find v(rd_b) at=145.000n
if rd_early_b3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b3 = -1e9
meas tran rd_late_b3 find v(rd_b) at=150.500n
if rd_late_b3 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b3 < half | rd_late_b3 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b3 < half
    let clock_b3 = -1e9
    meas tran clock_b3 when v(clk)=$&half rise=1 from=140.000n
    if clock_b3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b3 = -1e9
    meas tran rd_valid_b3 when v(rd_b)=$&half cross=1 from=141.000n
    if rd_valid_b3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b3 = (rd_valid_b3 - clock_b3) * 1e9
    let access_count_b = access_count_b + 1
    if access_b3 > access_ns_b
      let access_ns_b = access_b3
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b4 = -1e9
meas tran rd_before_b4 find v(rd_b) at=231.000n
if rd_before_b4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b4 = -1e9
meas tran rd_early_b4 find v(rd_b) at=235.000n
if rd_early_b4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b4 = -1e9
meas tran rd_late_b4 find v(rd_b) at=240.500n
if rd_late_b4 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b4 < half | rd_late_b4 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b4 < half
    let clock_b4 = -1e9
    meas tran clock_b4 when v(clk)=$&half rise=1 from=230.000n
    if clock_b4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b4 = -1e9
    meas tran rd_valid_b4 when v(rd_b)=$&half cross=1 from=231.000n
    if rd_valid_b4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b4 = (rd_valid_b4 - clock_b4) * 1e9
    let access_count_b = access_count_b + 1
    if access_b4 > access_ns_b
      let access_ns_b = access_b4
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b5 = -1e9
meas tran rd_before_b5 find v(rd_b) at=241.000n
if rd_before_b5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b5 = -1e9
meas tran rd_early_b5 find v(rd_b) at=245.000n
if rd_early_b5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b5 = -1e9
meas tran rd_late_b5 find v(rd_b) at=250.500n
if rd_late_b5 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b5 > half | rd_late_b5 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b5 > half
    let clock_b5 = -1e9
    meas tran clock_b5 when v(clk)=$&half rise=1 from=240.000n
    if clock_b5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b5 = -1e9
    meas tran rd_valid_b5 when v(rd_b)=$&half cross=1 from=241.000n
    if rd_valid_b5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b5 = (rd_valid_b5 - clock_b5) * 1e9
    let access_count_b = access_count_b + 1
    if access_b5 > access_ns_b
      let access_ns_b = access_b5
    end
  end
end
let bits_read_b = bits_read_b + 1
let bits_wrong_b = bits_wrong_b + hold_wrong_b
let wake_ns = 0
let vvdd_sleep_mv = 0
let vvdd_e2_pct = 100
let peak_idd_ma = 0
let pd_fall1 = -1e9
meas tran pd_fall1 when v(pd)=$&half fall=1
if pd_fall1 = -1e9
  let measure_failures = measure_failures + 1
end
let ready_rise1 = -1e9
meas tran ready_rise1 when v(ready)=$&half rise=2
if ready_rise1 = -1e9
  let measure_failures = measure_failures + 1
end
let wake1 = (ready_rise1 - pd_fall1) * 1e9
if wake1 > wake_ns
  let wake_ns = wake1
end
let vvdd_released1 = -1e9
meas tran vvdd_released1 find v(xslice.vvdd) at=$&pd_fall1
if vvdd_released1 = -1e9
  let measure_failures = measure_failures + 1
end
if vvdd_released1 * 1e3 > vvdd_sleep_mv
  let vvdd_sleep_mv = vvdd_released1 * 1e3
end
let vvdd_second1 = -1e9
meas tran vvdd_second1 find v(xslice.vvdd) at=111.000n
if vvdd_second1 = -1e9
  let measure_failures = measure_failures + 1
end
let vvdd_pct1 = vvdd_second1 / supply_level * 100
if vvdd_pct1 < vvdd_e2_pct
  let vvdd_e2_pct = vvdd_pct1
end
let wake_end1 = pd_fall1 + 25n
let idd_min1 = -1e9
meas tran idd_min1 min i(vdd) from=$&pd_fall1 to=$&wake_end1
if idd_min1 = -1e9
  let measure_failures = measure_failures + 1
end
if -idd_min1 * 1e3 > peak_idd_ma
  let peak_idd_ma = -idd_min1 * 1e3
end
let pd_fall2 = -1e9
meas tran pd_fall2 when v(pd)=$&half fall=2
if pd_fall2 = -1e9
  let measure_failures = measure_failures + 1
end
let ready_rise2 = -1e9
meas tran ready_rise2 when v(ready)=$&half rise=3
if ready_rise2 = -1e9
  let measure_failures = measure_failures + 1
end
let wake2 = (ready_rise2 - pd_fall2) * 1e9
if wake2 > wake_ns
  let wake_ns = wake2
end
let vvdd_released2 = -1e9
meas tran vvdd_released2 find v(xslice.vvdd) at=$&pd_fall2
if vvdd_released2 = -1e9
  let measure_failures = measure_failures + 1
end
if vvdd_released2 * 1e3 > vvdd_sleep_mv
  let vvdd_sleep_mv = vvdd_released2 * 1e3
end
let vvdd_second2 = -1e9
meas tran vvdd_second2 find v(xslice.vvdd) at=221.000n
if vvdd_second2 = -1e9
  let measure_failures = measure_failures + 1
end
let vvdd_pct2 = vvdd_second2 / supply_level * 100
if vvdd_pct2 < vvdd_e2_pct
  let vvdd_e2_pct = vvdd_pct2
end
let wake_end2 = pd_fall2 + 25n
let idd_min2 = -1e9
meas tran idd_min2 min i(vdd) from=$&pd_fall2 to=$&wake_end2
if idd_min2 = -1e9
  let measure_failures = measure_failures + 1
end
if -idd_min2 * 1e3 > peak_idd_ma
  let peak_idd_ma = -idd_min2 * 1e3
end
echo measure_failures = $&measure_failures
if measure_failures = 0
  echo bits_read = $&bits_read
  echo bits_wrong = $&bits_wrong
  echo hold_wrong = $&hold_wrong
  echo access_count = $&access_count
  if access_count > 0
    echo access_ns = $&access_ns
  end
  echo bits_read_b = $&bits_read_b
  echo bits_wrong_b = $&bits_wrong_b
  echo hold_wrong_b = $&hold_wrong_b
  echo access_count_b = $&access_count_b
  if access_count_b > 0
    echo access_ns_b = $&access_ns_b
  end
  echo wake1_ns = $&wake1
  echo vvdd_e2_pct1 = $&vvdd_pct1
  echo wake2_ns = $&wake2
  echo vvdd_e2_pct2 = $&vvdd_pct2
  echo wake_ns = $&wake_ns
  echo vvdd_sleep_mv = $&vvdd_sleep_mv
  echo vvdd_e2_pct = $&vvdd_e2_pct
  echo peak_idd_ma = $&peak_idd_ma
end
.endc
