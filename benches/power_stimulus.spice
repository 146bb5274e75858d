* stimulus of the power bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0} 0.950n {vdd*0} 1.050n {vdd*1} 5.950n {vdd*1} 6.050n {vdd*0} 10.950n {vdd*0} 11.050n {vdd*1} 15.950n {vdd*1} 16.050n {vdd*0} 20.950n {vdd*0} 21.050n {vdd*1} 25.950n {vdd*1} 26.050n {vdd*0} 30.950n {vdd*0} 31.050n {vdd*1} 35.950n {vdd*1} 36.050n {vdd*0} 40.950n {vdd*0} 41.050n {vdd*1} 45.950n {vdd*1} 46.050n {vdd*0} 50.950n {vdd*0} 51.050n {vdd*1} 55.950n {vdd*1} 56.050n {vdd*0} 60.950n {vdd*0} 61.050n {vdd*1} 65.950n {vdd*1} 66.050n {vdd*0} 70.950n {vdd*0} 71.050n {vdd*1} 75.950n {vdd*1} 76.050n {vdd*0} 80.950n {vdd*0} 81.050n {vdd*1} 85.950n {vdd*1} 86.050n {vdd*0} 90.950n {vdd*0} 91.050n {vdd*1} 95.950n {vdd*1} 96.050n {vdd*0} 100.950n {vdd*0} 101.050n {vdd*1} 105.950n {vdd*1} 106.050n {vdd*0} 110.950n {vdd*0} 111.050n {vdd*1} 115.950n {vdd*1} 116.050n {vdd*0} 120.950n {vdd*0} 121.050n {vdd*1} 125.950n {vdd*1} 126.050n {vdd*0} 130.950n {vdd*0} 131.050n {vdd*1} 135.950n {vdd*1} 136.050n {vdd*0} 140.950n {vdd*0} 141.050n {vdd*1} 145.950n {vdd*1} 146.050n {vdd*0} 150.950n {vdd*0} 151.050n {vdd*1} 155.950n {vdd*1} 156.050n {vdd*0} 160.950n {vdd*0} 161.050n {vdd*1} 165.950n {vdd*1} 166.050n {vdd*0} 170.950n {vdd*0} 171.050n {vdd*1} 175.950n {vdd*1} 176.050n {vdd*0} 180.950n {vdd*0} 181.050n {vdd*1} 185.950n {vdd*1} 186.050n {vdd*0} 190.950n {vdd*0} 191.050n {vdd*1} 195.950n {vdd*1} 196.050n {vdd*0} 200.950n {vdd*0} 201.050n {vdd*1} 205.950n {vdd*1} 206.050n {vdd*0} 210.950n {vdd*0} 211.050n {vdd*1} 215.950n {vdd*1} 216.050n {vdd*0} 220.950n {vdd*0} 221.050n {vdd*1} 225.950n {vdd*1} 226.050n {vdd*0} 230.950n {vdd*0} 231.050n {vdd*1} 235.950n {vdd*1} 236.050n {vdd*0} 240.950n {vdd*0} 241.050n {vdd*1} 245.950n {vdd*1} 246.050n {vdd*0} 250.950n {vdd*0} 251.050n {vdd*1} 255.950n {vdd*1} 256.050n {vdd*0} 260.950n {vdd*0} 261.050n {vdd*1} 265.950n {vdd*1} 266.050n {vdd*0} 270.950n {vdd*0} 271.050n {vdd*1} 275.950n {vdd*1} 276.050n {vdd*0} 280.950n {vdd*0} 281.050n {vdd*1} 285.950n {vdd*1} 286.050n {vdd*0} 290.950n {vdd*0} 291.050n {vdd*1} 295.950n {vdd*1} 296.050n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*0})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 0.200n {vdd*0} 0.300n {vdd*1})
vre_source re_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1} 256.000n {vdd*1} 256.100n {vdd*0})
vra0_source ra0_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 106.000n {vdd*0} 106.100n {vdd*1} 206.000n {vdd*1} 206.100n {vdd*0} 216.000n {vdd*0} 216.100n {vdd*1} 226.000n {vdd*1} 226.100n {vdd*0} 236.000n {vdd*0} 236.100n {vdd*1} 246.000n {vdd*1} 246.100n {vdd*0})
vra1_source ra1_source 0 pwl(0.000n {vdd*0} 116.000n {vdd*0} 116.100n {vdd*1} 126.000n {vdd*1} 126.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0} 176.000n {vdd*0} 176.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0} 196.000n {vdd*0} 196.100n {vdd*1} 206.000n {vdd*1} 206.100n {vdd*0})
vra2_source ra2_source 0 pwl(0.000n {vdd*0} 106.000n {vdd*0} 106.100n {vdd*1} 206.000n {vdd*1} 206.100n {vdd*0})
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
vre_b_source re_b_source 0 pwl(0.000n {vdd*0} 206.000n {vdd*0} 206.100n {vdd*1} 256.000n {vdd*1} 256.100n {vdd*0})
vra_b0_source ra_b0_source 0 pwl(0.000n {vdd*0} 206.000n {vdd*0} 206.100n {vdd*1} 216.000n {vdd*1} 216.100n {vdd*0} 226.000n {vdd*0} 226.100n {vdd*1} 236.000n {vdd*1} 236.100n {vdd*0} 246.000n {vdd*0} 246.100n {vdd*1} 256.000n {vdd*1} 256.100n {vdd*0})
vra_b1_source ra_b1_source 0 pwl(0.000n {vdd*0})
vra_b2_source ra_b2_source 0 pwl(0.000n {vdd*0})
vra_b3_source ra_b3_source 0 pwl(0.000n {vdd*0})
vra_b4_source ra_b4_source 0 pwl(0.000n {vdd*0})
vra_b5_source ra_b5_source 0 pwl(0.000n {vdd*0})

.ic v(xslice.xcolumn.xcell0.q)=0 v(xslice.xcolumn.xcell0.qb)={vdd}
.ic v(xslice.xcolumn.xcell1.q)={vdd} v(xslice.xcolumn.xcell1.qb)=0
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


.tran 50p 322.000n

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
if rd_early0 > half | rd_late0 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before0 > half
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
if rd_early1 < half | rd_late1 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before1 < half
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
let rd_before2 = -1e9
meas tran rd_before2 find v(rd) at=41.000n
if rd_before2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early2 = -1e9
meas tran rd_early2 find v(rd) at=45.000n
if rd_early2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late2 = -1e9
meas tran rd_late2 find v(rd) at=50.500n
if rd_late2 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early2 > half | rd_late2 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before2 > half
    let clock2 = -1e9
    meas tran clock2 when v(clk)=$&half rise=1 from=40.000n
    if clock2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid2 = -1e9
    meas tran rd_valid2 when v(rd)=$&half cross=1 from=41.000n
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
meas tran rd_before3 find v(rd) at=51.000n
if rd_before3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early3 = -1e9
meas tran rd_early3 find v(rd) at=55.000n
if rd_early3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late3 = -1e9
meas tran rd_late3 find v(rd) at=60.500n
if rd_late3 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early3 < half | rd_late3 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before3 < half
    let clock3 = -1e9
    meas tran clock3 when v(clk)=$&half rise=1 from=50.000n
    if clock3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid3 = -1e9
    meas tran rd_valid3 when v(rd)=$&half cross=1 from=51.000n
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
meas tran rd_before4 find v(rd) at=61.000n
if rd_before4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early4 = -1e9
meas tran rd_early4 find v(rd) at=65.000n
if rd_early4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late4 = -1e9
meas tran rd_late4 find v(rd) at=70.500n
if rd_late4 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early4 > half | rd_late4 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before4 > half
    let clock4 = -1e9
    meas tran clock4 when v(clk)=$&half rise=1 from=60.000n
    if clock4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid4 = -1e9
    meas tran rd_valid4 when v(rd)=$&half cross=1 from=61.000n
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
meas tran rd_before5 find v(rd) at=71.000n
if rd_before5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early5 = -1e9
meas tran rd_early5 find v(rd) at=75.000n
if rd_early5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late5 = -1e9
meas tran rd_late5 find v(rd) at=80.500n
if rd_late5 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early5 < half | rd_late5 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before5 < half
    let clock5 = -1e9
    meas tran clock5 when v(clk)=$&half rise=1 from=70.000n
    if clock5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid5 = -1e9
    meas tran rd_valid5 when v(rd)=$&half cross=1 from=71.000n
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
let rd_before6 = -1e9
meas tran rd_before6 find v(rd) at=81.000n
if rd_before6 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early6 = -1e9
meas tran rd_early6 find v(rd) at=85.000n
if rd_early6 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late6 = -1e9
meas tran rd_late6 find v(rd) at=90.500n
if rd_late6 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early6 > half | rd_late6 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before6 > half
    let clock6 = -1e9
    meas tran clock6 when v(clk)=$&half rise=1 from=80.000n
    if clock6 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid6 = -1e9
    meas tran rd_valid6 when v(rd)=$&half cross=1 from=81.000n
    if rd_valid6 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access6 = (rd_valid6 - clock6) * 1e9
    let access_count = access_count + 1
    if access6 > access_ns
      let access_ns = access6
    end
  end
end
let bits_read = bits_read + 1
let rd_before7 = -1e9
meas tran rd_before7 find v(rd) at=91.000n
if rd_before7 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early7 = -1e9
meas tran rd_early7 find v(rd) at=95.000n
if rd_early7 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late7 = -1e9
meas tran rd_late7 find v(rd) at=100.500n
if rd_late7 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early7 < half | rd_late7 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before7 < half
    let clock7 = -1e9
    meas tran clock7 when v(clk)=$&half rise=1 from=90.000n
    if clock7 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid7 = -1e9
    meas tran rd_valid7 when v(rd)=$&half cross=1 from=91.000n
    if rd_valid7 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access7 = (rd_valid7 - clock7) * 1e9
    let access_count = access_count + 1
    if access7 > access_ns
      let access_ns = access7
    end
  end
end
let bits_read = bits_read + 1
let rd_before8 = -1e9
meas tran rd_before8 find v(rd) at=101.000n
if rd_before8 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early8 = -1e9
meas tran rd_early8 find v(rd) at=105.000n
if rd_early8 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late8 = -1e9
meas tran rd_late8 find v(rd) at=110.500n
if rd_late8 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early8 > half | rd_late8 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before8 > half
    let clock8 = -1e9
    meas tran clock8 when v(clk)=$&half rise=1 from=100.000n
    if clock8 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid8 = -1e9
    meas tran rd_valid8 when v(rd)=$&half cross=1 from=101.000n
    if rd_valid8 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access8 = (rd_valid8 - clock8) * 1e9
    let access_count = access_count + 1
    if access8 > access_ns
      let access_ns = access8
    end
  end
end
let bits_read = bits_read + 1
let rd_before9 = -1e9
meas tran rd_before9 find v(rd) at=111.000n
if rd_before9 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early9 = -1e9
meas tran rd_early9 find v(rd) at=115.000n
if rd_early9 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late9 = -1e9
meas tran rd_late9 find v(rd) at=120.500n
if rd_late9 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early9 > half | rd_late9 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before9 > half
    let clock9 = -1e9
    meas tran clock9 when v(clk)=$&half rise=1 from=110.000n
    if clock9 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid9 = -1e9
    meas tran rd_valid9 when v(rd)=$&half cross=1 from=111.000n
    if rd_valid9 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access9 = (rd_valid9 - clock9) * 1e9
    let access_count = access_count + 1
    if access9 > access_ns
      let access_ns = access9
    end
  end
end
let bits_read = bits_read + 1
let rd_before10 = -1e9
meas tran rd_before10 find v(rd) at=121.000n
if rd_before10 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early10 = -1e9
meas tran rd_early10 find v(rd) at=125.000n
if rd_early10 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late10 = -1e9
meas tran rd_late10 find v(rd) at=130.500n
if rd_late10 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early10 > half | rd_late10 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before10 > half
    let clock10 = -1e9
    meas tran clock10 when v(clk)=$&half rise=1 from=120.000n
    if clock10 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid10 = -1e9
    meas tran rd_valid10 when v(rd)=$&half cross=1 from=121.000n
    if rd_valid10 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access10 = (rd_valid10 - clock10) * 1e9
    let access_count = access_count + 1
    if access10 > access_ns
      let access_ns = access10
    end
  end
end
let bits_read = bits_read + 1
let rd_before11 = -1e9
meas tran rd_before11 find v(rd) at=131.000n
if rd_before11 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early11 = -1e9
meas tran rd_early11 find v(rd) at=135.000n
if rd_early11 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late11 = -1e9
meas tran rd_late11 find v(rd) at=140.500n
if rd_late11 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early11 > half | rd_late11 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before11 > half
    let clock11 = -1e9
    meas tran clock11 when v(clk)=$&half rise=1 from=130.000n
    if clock11 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid11 = -1e9
    meas tran rd_valid11 when v(rd)=$&half cross=1 from=131.000n
    if rd_valid11 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access11 = (rd_valid11 - clock11) * 1e9
    let access_count = access_count + 1
    if access11 > access_ns
      let access_ns = access11
    end
  end
end
let bits_read = bits_read + 1
let rd_before12 = -1e9
meas tran rd_before12 find v(rd) at=141.000n
if rd_before12 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early12 = -1e9
meas tran rd_early12 find v(rd) at=145.000n
if rd_early12 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late12 = -1e9
meas tran rd_late12 find v(rd) at=150.500n
if rd_late12 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early12 > half | rd_late12 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before12 > half
    let clock12 = -1e9
    meas tran clock12 when v(clk)=$&half rise=1 from=140.000n
    if clock12 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid12 = -1e9
    meas tran rd_valid12 when v(rd)=$&half cross=1 from=141.000n
    if rd_valid12 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access12 = (rd_valid12 - clock12) * 1e9
    let access_count = access_count + 1
    if access12 > access_ns
      let access_ns = access12
    end
  end
end
let bits_read = bits_read + 1
let rd_before13 = -1e9
meas tran rd_before13 find v(rd) at=151.000n
if rd_before13 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early13 = -1e9
meas tran rd_early13 find v(rd) at=155.000n
if rd_early13 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late13 = -1e9
meas tran rd_late13 find v(rd) at=160.500n
if rd_late13 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early13 > half | rd_late13 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before13 > half
    let clock13 = -1e9
    meas tran clock13 when v(clk)=$&half rise=1 from=150.000n
    if clock13 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid13 = -1e9
    meas tran rd_valid13 when v(rd)=$&half cross=1 from=151.000n
    if rd_valid13 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access13 = (rd_valid13 - clock13) * 1e9
    let access_count = access_count + 1
    if access13 > access_ns
      let access_ns = access13
    end
  end
end
let bits_read = bits_read + 1
let rd_before14 = -1e9
meas tran rd_before14 find v(rd) at=161.000n
if rd_before14 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early14 = -1e9
meas tran rd_early14 find v(rd) at=165.000n
if rd_early14 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late14 = -1e9
meas tran rd_late14 find v(rd) at=170.500n
if rd_late14 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early14 > half | rd_late14 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before14 > half
    let clock14 = -1e9
    meas tran clock14 when v(clk)=$&half rise=1 from=160.000n
    if clock14 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid14 = -1e9
    meas tran rd_valid14 when v(rd)=$&half cross=1 from=161.000n
    if rd_valid14 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access14 = (rd_valid14 - clock14) * 1e9
    let access_count = access_count + 1
    if access14 > access_ns
      let access_ns = access14
    end
  end
end
let bits_read = bits_read + 1
let rd_before15 = -1e9
meas tran rd_before15 find v(rd) at=171.000n
if rd_before15 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early15 = -1e9
meas tran rd_early15 find v(rd) at=175.000n
if rd_early15 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late15 = -1e9
meas tran rd_late15 find v(rd) at=180.500n
if rd_late15 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early15 > half | rd_late15 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before15 > half
    let clock15 = -1e9
    meas tran clock15 when v(clk)=$&half rise=1 from=170.000n
    if clock15 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid15 = -1e9
    meas tran rd_valid15 when v(rd)=$&half cross=1 from=171.000n
    if rd_valid15 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access15 = (rd_valid15 - clock15) * 1e9
    let access_count = access_count + 1
    if access15 > access_ns
      let access_ns = access15
    end
  end
end
let bits_read = bits_read + 1
let rd_before16 = -1e9
meas tran rd_before16 find v(rd) at=181.000n
if rd_before16 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early16 = -1e9
meas tran rd_early16 find v(rd) at=185.000n
if rd_early16 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late16 = -1e9
meas tran rd_late16 find v(rd) at=190.500n
if rd_late16 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early16 > half | rd_late16 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before16 > half
    let clock16 = -1e9
    meas tran clock16 when v(clk)=$&half rise=1 from=180.000n
    if clock16 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid16 = -1e9
    meas tran rd_valid16 when v(rd)=$&half cross=1 from=181.000n
    if rd_valid16 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access16 = (rd_valid16 - clock16) * 1e9
    let access_count = access_count + 1
    if access16 > access_ns
      let access_ns = access16
    end
  end
end
let bits_read = bits_read + 1
let rd_before17 = -1e9
meas tran rd_before17 find v(rd) at=191.000n
if rd_before17 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early17 = -1e9
meas tran rd_early17 find v(rd) at=195.000n
if rd_early17 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late17 = -1e9
meas tran rd_late17 find v(rd) at=200.500n
if rd_late17 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early17 > half | rd_late17 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before17 > half
    let clock17 = -1e9
    meas tran clock17 when v(clk)=$&half rise=1 from=190.000n
    if clock17 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid17 = -1e9
    meas tran rd_valid17 when v(rd)=$&half cross=1 from=191.000n
    if rd_valid17 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access17 = (rd_valid17 - clock17) * 1e9
    let access_count = access_count + 1
    if access17 > access_ns
      let access_ns = access17
    end
  end
end
let bits_read = bits_read + 1
let rd_before18 = -1e9
meas tran rd_before18 find v(rd) at=201.000n
if rd_before18 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early18 = -1e9
meas tran rd_early18 find v(rd) at=205.000n
if rd_early18 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late18 = -1e9
meas tran rd_late18 find v(rd) at=210.500n
if rd_late18 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early18 > half | rd_late18 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before18 > half
    let clock18 = -1e9
    meas tran clock18 when v(clk)=$&half rise=1 from=200.000n
    if clock18 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid18 = -1e9
    meas tran rd_valid18 when v(rd)=$&half cross=1 from=201.000n
    if rd_valid18 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access18 = (rd_valid18 - clock18) * 1e9
    let access_count = access_count + 1
    if access18 > access_ns
      let access_ns = access18
    end
  end
end
let bits_read = bits_read + 1
let rd_before19 = -1e9
meas tran rd_before19 find v(rd) at=211.000n
if rd_before19 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early19 = -1e9
meas tran rd_early19 find v(rd) at=215.000n
if rd_early19 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late19 = -1e9
meas tran rd_late19 find v(rd) at=220.500n
if rd_late19 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early19 > half | rd_late19 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before19 > half
    let clock19 = -1e9
    meas tran clock19 when v(clk)=$&half rise=1 from=210.000n
    if clock19 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid19 = -1e9
    meas tran rd_valid19 when v(rd)=$&half cross=1 from=211.000n
    if rd_valid19 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access19 = (rd_valid19 - clock19) * 1e9
    let access_count = access_count + 1
    if access19 > access_ns
      let access_ns = access19
    end
  end
end
let bits_read = bits_read + 1
let rd_before20 = -1e9
meas tran rd_before20 find v(rd) at=221.000n
if rd_before20 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early20 = -1e9
meas tran rd_early20 find v(rd) at=225.000n
if rd_early20 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late20 = -1e9
meas tran rd_late20 find v(rd) at=230.500n
if rd_late20 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early20 < half | rd_late20 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before20 < half
    let clock20 = -1e9
    meas tran clock20 when v(clk)=$&half rise=1 from=220.000n
    if clock20 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid20 = -1e9
    meas tran rd_valid20 when v(rd)=$&half cross=1 from=221.000n
    if rd_valid20 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access20 = (rd_valid20 - clock20) * 1e9
    let access_count = access_count + 1
    if access20 > access_ns
      let access_ns = access20
    end
  end
end
let bits_read = bits_read + 1
let rd_before21 = -1e9
meas tran rd_before21 find v(rd) at=231.000n
if rd_before21 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early21 = -1e9
meas tran rd_early21 find v(rd) at=235.000n
if rd_early21 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late21 = -1e9
meas tran rd_late21 find v(rd) at=240.500n
if rd_late21 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early21 > half | rd_late21 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before21 > half
    let clock21 = -1e9
    meas tran clock21 when v(clk)=$&half rise=1 from=230.000n
    if clock21 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid21 = -1e9
    meas tran rd_valid21 when v(rd)=$&half cross=1 from=231.000n
    if rd_valid21 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access21 = (rd_valid21 - clock21) * 1e9
    let access_count = access_count + 1
    if access21 > access_ns
      let access_ns = access21
    end
  end
end
let bits_read = bits_read + 1
let rd_before22 = -1e9
meas tran rd_before22 find v(rd) at=241.000n
if rd_before22 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early22 = -1e9
meas tran rd_early22 find v(rd) at=245.000n
if rd_early22 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late22 = -1e9
meas tran rd_late22 find v(rd) at=250.500n
if rd_late22 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early22 < half | rd_late22 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before22 < half
    let clock22 = -1e9
    meas tran clock22 when v(clk)=$&half rise=1 from=240.000n
    if clock22 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid22 = -1e9
    meas tran rd_valid22 when v(rd)=$&half cross=1 from=241.000n
    if rd_valid22 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access22 = (rd_valid22 - clock22) * 1e9
    let access_count = access_count + 1
    if access22 > access_ns
      let access_ns = access22
    end
  end
end
let bits_read = bits_read + 1
let rd_before23 = -1e9
meas tran rd_before23 find v(rd) at=251.000n
if rd_before23 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early23 = -1e9
meas tran rd_early23 find v(rd) at=255.000n
if rd_early23 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late23 = -1e9
meas tran rd_late23 find v(rd) at=260.500n
if rd_late23 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early23 > half | rd_late23 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before23 > half
    let clock23 = -1e9
    meas tran clock23 when v(clk)=$&half rise=1 from=250.000n
    if clock23 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid23 = -1e9
    meas tran rd_valid23 when v(rd)=$&half cross=1 from=251.000n
    if rd_valid23 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access23 = (rd_valid23 - clock23) * 1e9
    let access_count = access_count + 1
    if access23 > access_ns
      let access_ns = access23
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
meas tran rd_before_b0 find v(rd_b) at=211.000n
if rd_before_b0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b0 = -1e9
meas tran rd_early_b0 find v(rd_b) at=215.000n
if rd_early_b0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b0 = -1e9
meas tran rd_late_b0 find v(rd_b) at=220.500n
if rd_late_b0 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b0 < half | rd_late_b0 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b0 < half
    let clock_b0 = -1e9
    meas tran clock_b0 when v(clk)=$&half rise=1 from=210.000n
    if clock_b0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b0 = -1e9
    meas tran rd_valid_b0 when v(rd_b)=$&half cross=1 from=211.000n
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
meas tran rd_before_b1 find v(rd_b) at=221.000n
if rd_before_b1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b1 = -1e9
meas tran rd_early_b1 find v(rd_b) at=225.000n
if rd_early_b1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b1 = -1e9
meas tran rd_late_b1 find v(rd_b) at=230.500n
if rd_late_b1 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b1 > half | rd_late_b1 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b1 > half
    let clock_b1 = -1e9
    meas tran clock_b1 when v(clk)=$&half rise=1 from=220.000n
    if clock_b1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b1 = -1e9
    meas tran rd_valid_b1 when v(rd_b)=$&half cross=1 from=221.000n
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
meas tran rd_before_b2 find v(rd_b) at=231.000n
if rd_before_b2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b2 = -1e9
meas tran rd_early_b2 find v(rd_b) at=235.000n
if rd_early_b2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b2 = -1e9
meas tran rd_late_b2 find v(rd_b) at=240.500n
if rd_late_b2 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b2 < half | rd_late_b2 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b2 < half
    let clock_b2 = -1e9
    meas tran clock_b2 when v(clk)=$&half rise=1 from=230.000n
    if clock_b2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b2 = -1e9
    meas tran rd_valid_b2 when v(rd_b)=$&half cross=1 from=231.000n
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
meas tran rd_before_b3 find v(rd_b) at=241.000n
if rd_before_b3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b3 = -1e9
meas tran rd_early_b3 find v(rd_b) at=245.000n
if rd_early_b3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b3 = -1e9
meas tran rd_late_b3 find v(rd_b) at=250.500n
if rd_late_b3 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b3 > half | rd_late_b3 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b3 > half
    let clock_b3 = -1e9
    meas tran clock_b3 when v(clk)=$&half rise=1 from=240.000n
    if clock_b3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b3 = -1e9
    meas tran rd_valid_b3 when v(rd_b)=$&half cross=1 from=241.000n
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
meas tran rd_before_b4 find v(rd_b) at=251.000n
if rd_before_b4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b4 = -1e9
meas tran rd_early_b4 find v(rd_b) at=255.000n
if rd_early_b4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b4 = -1e9
meas tran rd_late_b4 find v(rd_b) at=260.500n
if rd_late_b4 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b4 < half | rd_late_b4 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b4 < half
    let clock_b4 = -1e9
    meas tran clock_b4 when v(clk)=$&half rise=1 from=250.000n
    if clock_b4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b4 = -1e9
    meas tran rd_valid_b4 when v(rd_b)=$&half cross=1 from=251.000n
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
let bits_wrong_b = bits_wrong_b + hold_wrong_b
* the bit's gated current is read across its estimated 10 ohm rail
let rail_drop = v(xslice.vvdd) - v(xslice.vvdd_bit)
let period = 10.0e-9
let q_vdd = -1e9
meas tran q_vdd integ i(vdd) from=31.000n to=111.000n
if q_vdd = -1e9
  let measure_failures = measure_failures + 1
end
let q_column = -1e9
meas tran q_column integ i(vdd_col) from=31.000n to=111.000n
if q_column = -1e9
  let measure_failures = measure_failures + 1
end
let flux_bit = -1e9
meas tran flux_bit integ rail_drop from=31.000n to=111.000n
if flux_bit = -1e9
  let measure_failures = measure_failures + 1
end
let slice_mw = -(q_vdd + q_column) * supply_level / (8 * period) * 1e3
let bit_mw = (-q_column + flux_bit / 10) * supply_level / (8 * period) * 1e3
let power_mw = slice_mw + 15 * bit_mw
let q_zeros_vdd = -1e9
meas tran q_zeros_vdd integ i(vdd) from=121.000n to=201.000n
if q_zeros_vdd = -1e9
  let measure_failures = measure_failures + 1
end
let q_zeros_column = -1e9
meas tran q_zeros_column integ i(vdd_col) from=121.000n to=201.000n
if q_zeros_column = -1e9
  let measure_failures = measure_failures + 1
end
let flux_zeros_bit = -1e9
meas tran flux_zeros_bit integ rail_drop from=121.000n to=201.000n
if flux_zeros_bit = -1e9
  let measure_failures = measure_failures + 1
end
let zeros_slice_mw = -(q_zeros_vdd + q_zeros_column) * supply_level / (8 * period) * 1e3
let zeros_bit_mw = (-q_zeros_column + flux_zeros_bit / 10) * supply_level / (8 * period) * 1e3
let power_zeros_mw = zeros_slice_mw + 15 * zeros_bit_mw
let q_both_vdd = -1e9
meas tran q_both_vdd integ i(vdd) from=221.000n to=261.000n
if q_both_vdd = -1e9
  let measure_failures = measure_failures + 1
end
let q_both_column = -1e9
meas tran q_both_column integ i(vdd_col) from=221.000n to=261.000n
if q_both_column = -1e9
  let measure_failures = measure_failures + 1
end
let flux_both_bit = -1e9
meas tran flux_both_bit integ rail_drop from=221.000n to=261.000n
if flux_both_bit = -1e9
  let measure_failures = measure_failures + 1
end
let both_slice_mw = -(q_both_vdd + q_both_column) * supply_level / (4 * period) * 1e3
let both_bit_mw = (-q_both_column + flux_both_bit / 10) * supply_level / (4 * period) * 1e3
let power_both_mw = both_slice_mw + 15 * both_bit_mw
let q_idle_vdd = -1e9
meas tran q_idle_vdd integ i(vdd) from=271.000n to=291.000n
if q_idle_vdd = -1e9
  let measure_failures = measure_failures + 1
end
let q_idle_column = -1e9
meas tran q_idle_column integ i(vdd_col) from=271.000n to=291.000n
if q_idle_column = -1e9
  let measure_failures = measure_failures + 1
end
let flux_idle_bit = -1e9
meas tran flux_idle_bit integ rail_drop from=271.000n to=291.000n
if flux_idle_bit = -1e9
  let measure_failures = measure_failures + 1
end
let idle_slice = -(q_idle_vdd + q_idle_column)
let idle_bit = -q_idle_column + flux_idle_bit / 10
let idle_power_uw = (idle_slice + 15 * idle_bit) * supply_level / (20.000e-9) * 1e6
let i_stopped_vdd = -1e9
meas tran i_stopped_vdd avg i(vdd) from=301.000n to=321.000n
if i_stopped_vdd = -1e9
  let measure_failures = measure_failures + 1
end
let i_stopped_column = -1e9
meas tran i_stopped_column avg i(vdd_col) from=301.000n to=321.000n
if i_stopped_column = -1e9
  let measure_failures = measure_failures + 1
end
let drop_stopped = -1e9
meas tran drop_stopped avg rail_drop from=301.000n to=321.000n
if drop_stopped = -1e9
  let measure_failures = measure_failures + 1
end
let stopped_clock_ua = (-(i_stopped_vdd + i_stopped_column) + 15 * (-i_stopped_column + drop_stopped / 10)) * 1e6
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
  echo slice_mw = $&slice_mw
  echo bit_mw = $&bit_mw
  echo power_mw = $&power_mw
  echo zeros_slice_mw = $&zeros_slice_mw
  echo zeros_bit_mw = $&zeros_bit_mw
  echo power_zeros_mw = $&power_zeros_mw
  echo both_slice_mw = $&both_slice_mw
  echo both_bit_mw = $&both_bit_mw
  echo power_both_mw = $&power_both_mw
  echo idle_power_uw = $&idle_power_uw
  echo stopped_clock_ua = $&stopped_clock_ua
end
.endc
