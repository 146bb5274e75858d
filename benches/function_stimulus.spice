* stimulus of the function bench
* typed out by scripts/type_stimulus.py; edit the script, not this file

vclk_source clk_source 0 pwl(0.000n {vdd*0} 0.950n {vdd*0} 1.050n {vdd*1} 5.950n {vdd*1} 6.050n {vdd*0} 10.950n {vdd*0} 11.050n {vdd*1} 15.950n {vdd*1} 16.050n {vdd*0} 20.950n {vdd*0} 21.050n {vdd*1} 25.950n {vdd*1} 26.050n {vdd*0} 30.950n {vdd*0} 31.050n {vdd*1} 35.950n {vdd*1} 36.050n {vdd*0} 40.950n {vdd*0} 41.050n {vdd*1} 45.950n {vdd*1} 46.050n {vdd*0} 50.950n {vdd*0} 51.050n {vdd*1} 55.950n {vdd*1} 56.050n {vdd*0} 60.950n {vdd*0} 61.050n {vdd*1} 65.950n {vdd*1} 66.050n {vdd*0} 70.950n {vdd*0} 71.050n {vdd*1} 75.950n {vdd*1} 76.050n {vdd*0} 80.950n {vdd*0} 81.050n {vdd*1} 85.950n {vdd*1} 86.050n {vdd*0} 90.950n {vdd*0} 91.050n {vdd*1} 95.950n {vdd*1} 96.050n {vdd*0} 100.950n {vdd*0} 101.050n {vdd*1} 105.950n {vdd*1} 106.050n {vdd*0} 110.950n {vdd*0} 111.050n {vdd*1} 115.950n {vdd*1} 116.050n {vdd*0} 120.950n {vdd*0} 121.050n {vdd*1} 125.950n {vdd*1} 126.050n {vdd*0} 130.950n {vdd*0} 131.050n {vdd*1} 135.950n {vdd*1} 136.050n {vdd*0} 140.950n {vdd*0} 141.050n {vdd*1} 145.950n {vdd*1} 146.050n {vdd*0} 150.950n {vdd*0} 151.050n {vdd*1} 155.950n {vdd*1} 156.050n {vdd*0} 160.950n {vdd*0} 161.050n {vdd*1} 165.950n {vdd*1} 166.050n {vdd*0} 170.950n {vdd*0} 171.050n {vdd*1} 175.950n {vdd*1} 176.050n {vdd*0} 180.950n {vdd*0} 181.050n {vdd*1} 185.950n {vdd*1} 186.050n {vdd*0} 190.950n {vdd*0} 191.050n {vdd*1} 195.950n {vdd*1} 196.050n {vdd*0} 200.950n {vdd*0} 201.050n {vdd*1} 205.950n {vdd*1} 206.050n {vdd*0} 210.950n {vdd*0} 211.050n {vdd*1} 215.950n {vdd*1} 216.050n {vdd*0})
vpd_source pd_source 0 pwl(0.000n {vdd*0})
vrst_n_source rst_n_source 0 pwl(0.000n {vdd*0} 0.200n {vdd*0} 0.300n {vdd*1})
vre_source re_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0})
vra0_source ra0_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 46.000n {vdd*1} 46.100n {vdd*0} 56.000n {vdd*0} 56.100n {vdd*1} 66.000n {vdd*1} 66.100n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 86.000n {vdd*1} 86.100n {vdd*0} 96.000n {vdd*0} 96.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 156.000n {vdd*1} 156.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1} 176.000n {vdd*1} 176.100n {vdd*0})
vra1_source ra1_source 0 pwl(0.000n {vdd*0} 56.000n {vdd*0} 56.100n {vdd*1} 66.000n {vdd*1} 66.100n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 106.000n {vdd*1} 106.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 156.000n {vdd*1} 156.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0})
vra2_source ra2_source 0 pwl(0.000n {vdd*0} 56.000n {vdd*0} 56.100n {vdd*1} 66.000n {vdd*1} 66.100n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 106.000n {vdd*1} 106.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 156.000n {vdd*1} 156.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0})
vra3_source ra3_source 0 pwl(0.000n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 106.000n {vdd*1} 106.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 156.000n {vdd*1} 156.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0})
vra4_source ra4_source 0 pwl(0.000n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 106.000n {vdd*1} 106.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 156.000n {vdd*1} 156.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0})
vra5_source ra5_source 0 pwl(0.000n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 106.000n {vdd*1} 106.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 186.000n {vdd*1} 186.100n {vdd*0})
vwe_source we_source 0 pwl(0.000n {vdd*0} 16.000n {vdd*0} 16.100n {vdd*1})
vwa0_source wa0_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 106.000n {vdd*1} 106.100n {vdd*0} 116.000n {vdd*0} 116.100n {vdd*1} 126.000n {vdd*1} 126.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0})
vwa1_source wa1_source 0 pwl(0.000n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 116.000n {vdd*0} 116.100n {vdd*1} 126.000n {vdd*1} 126.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 176.000n {vdd*1} 176.100n {vdd*0})
vwa2_source wa2_source 0 pwl(0.000n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 116.000n {vdd*0} 116.100n {vdd*1} 126.000n {vdd*1} 126.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 176.000n {vdd*1} 176.100n {vdd*0})
vwa3_source wa3_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1} 46.000n {vdd*1} 46.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1})
vwa4_source wa4_source 0 pwl(0.000n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 176.000n {vdd*1} 176.100n {vdd*0})
vwa5_source wa5_source 0 pwl(0.000n {vdd*0} 56.000n {vdd*0} 56.100n {vdd*1} 66.000n {vdd*1} 66.100n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1})
vwd_source wd_source 0 pwl(0.000n {vdd*0} 26.000n {vdd*0} 26.100n {vdd*1} 36.000n {vdd*1} 36.100n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 106.000n {vdd*0} 106.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 126.000n {vdd*0} 126.100n {vdd*1} 136.000n {vdd*1} 136.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 156.000n {vdd*1} 156.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1} 176.000n {vdd*1} 176.100n {vdd*0} 186.000n {vdd*0} 186.100n {vdd*1} 196.000n {vdd*1} 196.100n {vdd*0})
vre_b_source re_b_source 0 pwl(0.000n {vdd*0} 36.000n {vdd*0} 36.100n {vdd*1})
vra_b0_source ra_b0_source 0 pwl(0.000n {vdd*0} 46.000n {vdd*0} 46.100n {vdd*1} 56.000n {vdd*1} 56.100n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 96.000n {vdd*1} 96.100n {vdd*0} 106.000n {vdd*0} 106.100n {vdd*1} 126.000n {vdd*1} 126.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0} 196.000n {vdd*0} 196.100n {vdd*1})
vra_b1_source ra_b1_source 0 pwl(0.000n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0} 176.000n {vdd*0} 176.100n {vdd*1})
vra_b2_source ra_b2_source 0 pwl(0.000n {vdd*0} 66.000n {vdd*0} 66.100n {vdd*1} 76.000n {vdd*1} 76.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 136.000n {vdd*0} 136.100n {vdd*1} 146.000n {vdd*1} 146.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0} 176.000n {vdd*0} 176.100n {vdd*1})
vra_b3_source ra_b3_source 0 pwl(0.000n {vdd*0} 56.000n {vdd*0} 56.100n {vdd*1} 66.000n {vdd*1} 66.100n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 146.000n {vdd*0} 146.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0} 176.000n {vdd*0} 176.100n {vdd*1})
vra_b4_source ra_b4_source 0 pwl(0.000n {vdd*0} 86.000n {vdd*0} 86.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 156.000n {vdd*0} 156.100n {vdd*1} 166.000n {vdd*1} 166.100n {vdd*0} 176.000n {vdd*0} 176.100n {vdd*1})
vra_b5_source ra_b5_source 0 pwl(0.000n {vdd*0} 76.000n {vdd*0} 76.100n {vdd*1} 86.000n {vdd*1} 86.100n {vdd*0} 96.000n {vdd*0} 96.100n {vdd*1} 116.000n {vdd*1} 116.100n {vdd*0} 166.000n {vdd*0} 166.100n {vdd*1})

.ic v(xslice.xcolumn.xcell0.q)={vdd} v(xslice.xcolumn.xcell0.qb)=0
.ic v(xslice.xcolumn.xcell1.q)=0 v(xslice.xcolumn.xcell1.qb)={vdd}
.ic v(xslice.xcolumn.xcell5.q)=0 v(xslice.xcolumn.xcell5.qb)={vdd}
.ic v(xslice.xcolumn.xcell6.q)=0 v(xslice.xcolumn.xcell6.qb)={vdd}
.ic v(xslice.xcolumn.xcell7.q)=0 v(xslice.xcolumn.xcell7.qb)={vdd}
.ic v(xslice.xcolumn.xcell8.q)={vdd} v(xslice.xcolumn.xcell8.qb)=0
.ic v(xslice.xcolumn.xcell31.q)=0 v(xslice.xcolumn.xcell31.qb)={vdd}
.ic v(xslice.xcolumn.xcell32.q)={vdd} v(xslice.xcolumn.xcell32.qb)=0
.ic v(xslice.xcolumn.xcell40.q)=0 v(xslice.xcolumn.xcell40.qb)={vdd}
.ic v(xslice.xcolumn.xcell62.q)={vdd} v(xslice.xcolumn.xcell62.qb)=0
.ic v(xslice.xcolumn.xcell63.q)=0 v(xslice.xcolumn.xcell63.qb)={vdd}
.ic v(xslice.xcolumn.xidle0.q)=0 v(xslice.xcolumn.xidle0.qb)={vdd}
.ic v(xslice.xcolumn.xidle1.q)=0 v(xslice.xcolumn.xidle1.qb)={vdd}
.ic v(xslice.xcolumn.xidle2.q)=0 v(xslice.xcolumn.xidle2.qb)={vdd}
.ic v(xslice.xcolumn.xidle3.q)=0 v(xslice.xcolumn.xidle3.qb)={vdd}


.tran 50p 210.750n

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
if rd_early0 > half | rd_late0 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before0 > half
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
if rd_early1 < half | rd_late1 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before1 < half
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
if rd_early2 > half | rd_late2 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before2 > half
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
if rd_early3 < half | rd_late3 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before3 < half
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
let rd_before4 = -1e9
meas tran rd_before4 find v(rd) at=71.000n
if rd_before4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early4 = -1e9
meas tran rd_early4 find v(rd) at=75.000n
if rd_early4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late4 = -1e9
meas tran rd_late4 find v(rd) at=80.500n
if rd_late4 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early4 > half | rd_late4 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before4 > half
    let clock4 = -1e9
    meas tran clock4 when v(clk)=$&half rise=1 from=70.000n
    if clock4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid4 = -1e9
    meas tran rd_valid4 when v(rd)=$&half cross=1 from=71.000n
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
meas tran rd_before5 find v(rd) at=81.000n
if rd_before5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early5 = -1e9
meas tran rd_early5 find v(rd) at=85.000n
if rd_early5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late5 = -1e9
meas tran rd_late5 find v(rd) at=90.500n
if rd_late5 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early5 < half | rd_late5 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before5 < half
    let clock5 = -1e9
    meas tran clock5 when v(clk)=$&half rise=1 from=80.000n
    if clock5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid5 = -1e9
    meas tran rd_valid5 when v(rd)=$&half cross=1 from=81.000n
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
meas tran rd_before6 find v(rd) at=91.000n
if rd_before6 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early6 = -1e9
meas tran rd_early6 find v(rd) at=95.000n
if rd_early6 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late6 = -1e9
meas tran rd_late6 find v(rd) at=100.500n
if rd_late6 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early6 > half | rd_late6 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before6 > half
    let clock6 = -1e9
    meas tran clock6 when v(clk)=$&half rise=1 from=90.000n
    if clock6 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid6 = -1e9
    meas tran rd_valid6 when v(rd)=$&half cross=1 from=91.000n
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
meas tran rd_before7 find v(rd) at=101.000n
if rd_before7 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early7 = -1e9
meas tran rd_early7 find v(rd) at=105.000n
if rd_early7 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late7 = -1e9
meas tran rd_late7 find v(rd) at=110.500n
if rd_late7 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early7 < half | rd_late7 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before7 < half
    let clock7 = -1e9
    meas tran clock7 when v(clk)=$&half rise=1 from=100.000n
    if clock7 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid7 = -1e9
    meas tran rd_valid7 when v(rd)=$&half cross=1 from=101.000n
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
meas tran rd_before8 find v(rd) at=111.000n
if rd_before8 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early8 = -1e9
meas tran rd_early8 find v(rd) at=115.000n
if rd_early8 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late8 = -1e9
meas tran rd_late8 find v(rd) at=120.500n
if rd_late8 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early8 > half | rd_late8 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before8 > half
    let clock8 = -1e9
    meas tran clock8 when v(clk)=$&half rise=1 from=110.000n
    if clock8 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid8 = -1e9
    meas tran rd_valid8 when v(rd)=$&half cross=1 from=111.000n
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
meas tran rd_before9 find v(rd) at=121.000n
if rd_before9 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early9 = -1e9
meas tran rd_early9 find v(rd) at=125.000n
if rd_early9 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late9 = -1e9
meas tran rd_late9 find v(rd) at=130.500n
if rd_late9 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early9 < half | rd_late9 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before9 < half
    let clock9 = -1e9
    meas tran clock9 when v(clk)=$&half rise=1 from=120.000n
    if clock9 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid9 = -1e9
    meas tran rd_valid9 when v(rd)=$&half cross=1 from=121.000n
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
meas tran rd_before10 find v(rd) at=131.000n
if rd_before10 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early10 = -1e9
meas tran rd_early10 find v(rd) at=135.000n
if rd_early10 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late10 = -1e9
meas tran rd_late10 find v(rd) at=140.500n
if rd_late10 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early10 > half | rd_late10 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before10 > half
    let clock10 = -1e9
    meas tran clock10 when v(clk)=$&half rise=1 from=130.000n
    if clock10 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid10 = -1e9
    meas tran rd_valid10 when v(rd)=$&half cross=1 from=131.000n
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
meas tran rd_before11 find v(rd) at=141.000n
if rd_before11 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early11 = -1e9
meas tran rd_early11 find v(rd) at=145.000n
if rd_early11 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late11 = -1e9
meas tran rd_late11 find v(rd) at=150.500n
if rd_late11 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early11 < half | rd_late11 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before11 < half
    let clock11 = -1e9
    meas tran clock11 when v(clk)=$&half rise=1 from=140.000n
    if clock11 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid11 = -1e9
    meas tran rd_valid11 when v(rd)=$&half cross=1 from=141.000n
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
meas tran rd_before12 find v(rd) at=151.000n
if rd_before12 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early12 = -1e9
meas tran rd_early12 find v(rd) at=155.000n
if rd_early12 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late12 = -1e9
meas tran rd_late12 find v(rd) at=160.500n
if rd_late12 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early12 > half | rd_late12 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before12 > half
    let clock12 = -1e9
    meas tran clock12 when v(clk)=$&half rise=1 from=150.000n
    if clock12 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid12 = -1e9
    meas tran rd_valid12 when v(rd)=$&half cross=1 from=151.000n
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
meas tran rd_before13 find v(rd) at=161.000n
if rd_before13 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early13 = -1e9
meas tran rd_early13 find v(rd) at=165.000n
if rd_early13 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late13 = -1e9
meas tran rd_late13 find v(rd) at=170.500n
if rd_late13 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early13 < half | rd_late13 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before13 < half
    let clock13 = -1e9
    meas tran clock13 when v(clk)=$&half rise=1 from=160.000n
    if clock13 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid13 = -1e9
    meas tran rd_valid13 when v(rd)=$&half cross=1 from=161.000n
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
meas tran rd_before14 find v(rd) at=171.000n
if rd_before14 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early14 = -1e9
meas tran rd_early14 find v(rd) at=175.000n
if rd_early14 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late14 = -1e9
meas tran rd_late14 find v(rd) at=180.500n
if rd_late14 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early14 > half | rd_late14 > half
  let bits_wrong = bits_wrong + 1
else
  if rd_before14 > half
    let clock14 = -1e9
    meas tran clock14 when v(clk)=$&half rise=1 from=170.000n
    if clock14 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid14 = -1e9
    meas tran rd_valid14 when v(rd)=$&half cross=1 from=171.000n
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
meas tran rd_before15 find v(rd) at=181.000n
if rd_before15 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early15 = -1e9
meas tran rd_early15 find v(rd) at=185.000n
if rd_early15 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late15 = -1e9
meas tran rd_late15 find v(rd) at=190.500n
if rd_late15 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early15 < half | rd_late15 < half
  let bits_wrong = bits_wrong + 1
else
  if rd_before15 < half
    let clock15 = -1e9
    meas tran clock15 when v(clk)=$&half rise=1 from=180.000n
    if clock15 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid15 = -1e9
    meas tran rd_valid15 when v(rd)=$&half cross=1 from=181.000n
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
meas tran rd_before16 find v(rd) at=191.000n
if rd_before16 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early16 = -1e9
meas tran rd_early16 find v(rd) at=195.000n
if rd_early16 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late16 = -1e9
meas tran rd_late16 find v(rd) at=200.500n
if rd_late16 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early16 < half | rd_late16 < half
  let hold_wrong = hold_wrong + 1
end
let rd_before17 = -1e9
meas tran rd_before17 find v(rd) at=201.000n
if rd_before17 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early17 = -1e9
meas tran rd_early17 find v(rd) at=205.000n
if rd_early17 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late17 = -1e9
meas tran rd_late17 find v(rd) at=210.500n
if rd_late17 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early17 < half | rd_late17 < half
  let hold_wrong = hold_wrong + 1
end
let bits_wrong = bits_wrong + hold_wrong
let bits_read_b = 0
let bits_wrong_b = 0
let hold_wrong_b = 0
let access_ns_b = 0
let access_count_b = 0
let rd_before_b0 = -1e9
meas tran rd_before_b0 find v(rd_b) at=41.000n
if rd_before_b0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b0 = -1e9
meas tran rd_early_b0 find v(rd_b) at=45.000n
if rd_early_b0 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b0 = -1e9
meas tran rd_late_b0 find v(rd_b) at=50.500n
if rd_late_b0 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b0 > half | rd_late_b0 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b0 > half
    let clock_b0 = -1e9
    meas tran clock_b0 when v(clk)=$&half rise=1 from=40.000n
    if clock_b0 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b0 = -1e9
    meas tran rd_valid_b0 when v(rd_b)=$&half cross=1 from=41.000n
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
meas tran rd_before_b1 find v(rd_b) at=51.000n
if rd_before_b1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b1 = -1e9
meas tran rd_early_b1 find v(rd_b) at=55.000n
if rd_early_b1 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b1 = -1e9
meas tran rd_late_b1 find v(rd_b) at=60.500n
if rd_late_b1 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b1 < half | rd_late_b1 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b1 < half
    let clock_b1 = -1e9
    meas tran clock_b1 when v(clk)=$&half rise=1 from=50.000n
    if clock_b1 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b1 = -1e9
    meas tran rd_valid_b1 when v(rd_b)=$&half cross=1 from=51.000n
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
meas tran rd_before_b2 find v(rd_b) at=61.000n
if rd_before_b2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b2 = -1e9
meas tran rd_early_b2 find v(rd_b) at=65.000n
if rd_early_b2 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b2 = -1e9
meas tran rd_late_b2 find v(rd_b) at=70.500n
if rd_late_b2 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b2 > half | rd_late_b2 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b2 > half
    let clock_b2 = -1e9
    meas tran clock_b2 when v(clk)=$&half rise=1 from=60.000n
    if clock_b2 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b2 = -1e9
    meas tran rd_valid_b2 when v(rd_b)=$&half cross=1 from=61.000n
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
meas tran rd_before_b3 find v(rd_b) at=71.000n
if rd_before_b3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b3 = -1e9
meas tran rd_early_b3 find v(rd_b) at=75.000n
if rd_early_b3 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b3 = -1e9
meas tran rd_late_b3 find v(rd_b) at=80.500n
if rd_late_b3 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b3 < half | rd_late_b3 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b3 < half
    let clock_b3 = -1e9
    meas tran clock_b3 when v(clk)=$&half rise=1 from=70.000n
    if clock_b3 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b3 = -1e9
    meas tran rd_valid_b3 when v(rd_b)=$&half cross=1 from=71.000n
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
meas tran rd_before_b4 find v(rd_b) at=81.000n
if rd_before_b4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b4 = -1e9
meas tran rd_early_b4 find v(rd_b) at=85.000n
if rd_early_b4 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b4 = -1e9
meas tran rd_late_b4 find v(rd_b) at=90.500n
if rd_late_b4 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b4 > half | rd_late_b4 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b4 > half
    let clock_b4 = -1e9
    meas tran clock_b4 when v(clk)=$&half rise=1 from=80.000n
    if clock_b4 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b4 = -1e9
    meas tran rd_valid_b4 when v(rd_b)=$&half cross=1 from=81.000n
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
meas tran rd_before_b5 find v(rd_b) at=91.000n
if rd_before_b5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b5 = -1e9
meas tran rd_early_b5 find v(rd_b) at=95.000n
if rd_early_b5 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b5 = -1e9
meas tran rd_late_b5 find v(rd_b) at=100.500n
if rd_late_b5 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b5 < half | rd_late_b5 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b5 < half
    let clock_b5 = -1e9
    meas tran clock_b5 when v(clk)=$&half rise=1 from=90.000n
    if clock_b5 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b5 = -1e9
    meas tran rd_valid_b5 when v(rd_b)=$&half cross=1 from=91.000n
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
let rd_before_b6 = -1e9
meas tran rd_before_b6 find v(rd_b) at=101.000n
if rd_before_b6 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b6 = -1e9
meas tran rd_early_b6 find v(rd_b) at=105.000n
if rd_early_b6 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b6 = -1e9
meas tran rd_late_b6 find v(rd_b) at=110.500n
if rd_late_b6 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b6 > half | rd_late_b6 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b6 > half
    let clock_b6 = -1e9
    meas tran clock_b6 when v(clk)=$&half rise=1 from=100.000n
    if clock_b6 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b6 = -1e9
    meas tran rd_valid_b6 when v(rd_b)=$&half cross=1 from=101.000n
    if rd_valid_b6 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b6 = (rd_valid_b6 - clock_b6) * 1e9
    let access_count_b = access_count_b + 1
    if access_b6 > access_ns_b
      let access_ns_b = access_b6
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b7 = -1e9
meas tran rd_before_b7 find v(rd_b) at=111.000n
if rd_before_b7 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b7 = -1e9
meas tran rd_early_b7 find v(rd_b) at=115.000n
if rd_early_b7 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b7 = -1e9
meas tran rd_late_b7 find v(rd_b) at=120.500n
if rd_late_b7 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b7 < half | rd_late_b7 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b7 < half
    let clock_b7 = -1e9
    meas tran clock_b7 when v(clk)=$&half rise=1 from=110.000n
    if clock_b7 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b7 = -1e9
    meas tran rd_valid_b7 when v(rd_b)=$&half cross=1 from=111.000n
    if rd_valid_b7 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b7 = (rd_valid_b7 - clock_b7) * 1e9
    let access_count_b = access_count_b + 1
    if access_b7 > access_ns_b
      let access_ns_b = access_b7
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b8 = -1e9
meas tran rd_before_b8 find v(rd_b) at=121.000n
if rd_before_b8 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b8 = -1e9
meas tran rd_early_b8 find v(rd_b) at=125.000n
if rd_early_b8 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b8 = -1e9
meas tran rd_late_b8 find v(rd_b) at=130.500n
if rd_late_b8 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b8 > half | rd_late_b8 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b8 > half
    let clock_b8 = -1e9
    meas tran clock_b8 when v(clk)=$&half rise=1 from=120.000n
    if clock_b8 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b8 = -1e9
    meas tran rd_valid_b8 when v(rd_b)=$&half cross=1 from=121.000n
    if rd_valid_b8 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b8 = (rd_valid_b8 - clock_b8) * 1e9
    let access_count_b = access_count_b + 1
    if access_b8 > access_ns_b
      let access_ns_b = access_b8
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b9 = -1e9
meas tran rd_before_b9 find v(rd_b) at=131.000n
if rd_before_b9 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b9 = -1e9
meas tran rd_early_b9 find v(rd_b) at=135.000n
if rd_early_b9 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b9 = -1e9
meas tran rd_late_b9 find v(rd_b) at=140.500n
if rd_late_b9 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b9 < half | rd_late_b9 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b9 < half
    let clock_b9 = -1e9
    meas tran clock_b9 when v(clk)=$&half rise=1 from=130.000n
    if clock_b9 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b9 = -1e9
    meas tran rd_valid_b9 when v(rd_b)=$&half cross=1 from=131.000n
    if rd_valid_b9 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b9 = (rd_valid_b9 - clock_b9) * 1e9
    let access_count_b = access_count_b + 1
    if access_b9 > access_ns_b
      let access_ns_b = access_b9
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b10 = -1e9
meas tran rd_before_b10 find v(rd_b) at=141.000n
if rd_before_b10 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b10 = -1e9
meas tran rd_early_b10 find v(rd_b) at=145.000n
if rd_early_b10 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b10 = -1e9
meas tran rd_late_b10 find v(rd_b) at=150.500n
if rd_late_b10 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b10 > half | rd_late_b10 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b10 > half
    let clock_b10 = -1e9
    meas tran clock_b10 when v(clk)=$&half rise=1 from=140.000n
    if clock_b10 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b10 = -1e9
    meas tran rd_valid_b10 when v(rd_b)=$&half cross=1 from=141.000n
    if rd_valid_b10 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b10 = (rd_valid_b10 - clock_b10) * 1e9
    let access_count_b = access_count_b + 1
    if access_b10 > access_ns_b
      let access_ns_b = access_b10
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b11 = -1e9
meas tran rd_before_b11 find v(rd_b) at=151.000n
if rd_before_b11 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b11 = -1e9
meas tran rd_early_b11 find v(rd_b) at=155.000n
if rd_early_b11 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b11 = -1e9
meas tran rd_late_b11 find v(rd_b) at=160.500n
if rd_late_b11 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b11 < half | rd_late_b11 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b11 < half
    let clock_b11 = -1e9
    meas tran clock_b11 when v(clk)=$&half rise=1 from=150.000n
    if clock_b11 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b11 = -1e9
    meas tran rd_valid_b11 when v(rd_b)=$&half cross=1 from=151.000n
    if rd_valid_b11 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b11 = (rd_valid_b11 - clock_b11) * 1e9
    let access_count_b = access_count_b + 1
    if access_b11 > access_ns_b
      let access_ns_b = access_b11
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b12 = -1e9
meas tran rd_before_b12 find v(rd_b) at=161.000n
if rd_before_b12 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b12 = -1e9
meas tran rd_early_b12 find v(rd_b) at=165.000n
if rd_early_b12 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b12 = -1e9
meas tran rd_late_b12 find v(rd_b) at=170.500n
if rd_late_b12 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b12 > half | rd_late_b12 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b12 > half
    let clock_b12 = -1e9
    meas tran clock_b12 when v(clk)=$&half rise=1 from=160.000n
    if clock_b12 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b12 = -1e9
    meas tran rd_valid_b12 when v(rd_b)=$&half cross=1 from=161.000n
    if rd_valid_b12 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b12 = (rd_valid_b12 - clock_b12) * 1e9
    let access_count_b = access_count_b + 1
    if access_b12 > access_ns_b
      let access_ns_b = access_b12
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b13 = -1e9
meas tran rd_before_b13 find v(rd_b) at=171.000n
if rd_before_b13 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b13 = -1e9
meas tran rd_early_b13 find v(rd_b) at=175.000n
if rd_early_b13 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b13 = -1e9
meas tran rd_late_b13 find v(rd_b) at=180.500n
if rd_late_b13 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b13 < half | rd_late_b13 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b13 < half
    let clock_b13 = -1e9
    meas tran clock_b13 when v(clk)=$&half rise=1 from=170.000n
    if clock_b13 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b13 = -1e9
    meas tran rd_valid_b13 when v(rd_b)=$&half cross=1 from=171.000n
    if rd_valid_b13 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b13 = (rd_valid_b13 - clock_b13) * 1e9
    let access_count_b = access_count_b + 1
    if access_b13 > access_ns_b
      let access_ns_b = access_b13
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b14 = -1e9
meas tran rd_before_b14 find v(rd_b) at=181.000n
if rd_before_b14 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b14 = -1e9
meas tran rd_early_b14 find v(rd_b) at=185.000n
if rd_early_b14 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b14 = -1e9
meas tran rd_late_b14 find v(rd_b) at=190.500n
if rd_late_b14 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b14 < half | rd_late_b14 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b14 < half
    let clock_b14 = -1e9
    meas tran clock_b14 when v(clk)=$&half rise=1 from=180.000n
    if clock_b14 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b14 = -1e9
    meas tran rd_valid_b14 when v(rd_b)=$&half cross=1 from=181.000n
    if rd_valid_b14 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b14 = (rd_valid_b14 - clock_b14) * 1e9
    let access_count_b = access_count_b + 1
    if access_b14 > access_ns_b
      let access_ns_b = access_b14
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b15 = -1e9
meas tran rd_before_b15 find v(rd_b) at=191.000n
if rd_before_b15 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b15 = -1e9
meas tran rd_early_b15 find v(rd_b) at=195.000n
if rd_early_b15 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b15 = -1e9
meas tran rd_late_b15 find v(rd_b) at=200.500n
if rd_late_b15 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b15 < half | rd_late_b15 < half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b15 < half
    let clock_b15 = -1e9
    meas tran clock_b15 when v(clk)=$&half rise=1 from=190.000n
    if clock_b15 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b15 = -1e9
    meas tran rd_valid_b15 when v(rd_b)=$&half cross=1 from=191.000n
    if rd_valid_b15 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b15 = (rd_valid_b15 - clock_b15) * 1e9
    let access_count_b = access_count_b + 1
    if access_b15 > access_ns_b
      let access_ns_b = access_b15
    end
  end
end
let bits_read_b = bits_read_b + 1
let rd_before_b16 = -1e9
meas tran rd_before_b16 find v(rd_b) at=201.000n
if rd_before_b16 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_early_b16 = -1e9
meas tran rd_early_b16 find v(rd_b) at=205.000n
if rd_early_b16 = -1e9
  let measure_failures = measure_failures + 1
end
let rd_late_b16 = -1e9
meas tran rd_late_b16 find v(rd_b) at=210.500n
if rd_late_b16 = -1e9
  let measure_failures = measure_failures + 1
end
if rd_early_b16 > half | rd_late_b16 > half
  let bits_wrong_b = bits_wrong_b + 1
else
  if rd_before_b16 > half
    let clock_b16 = -1e9
    meas tran clock_b16 when v(clk)=$&half rise=1 from=200.000n
    if clock_b16 = -1e9
      let measure_failures = measure_failures + 1
    end
    let rd_valid_b16 = -1e9
    meas tran rd_valid_b16 when v(rd_b)=$&half cross=1 from=201.000n
    if rd_valid_b16 = -1e9
      let measure_failures = measure_failures + 1
    end
    let access_b16 = (rd_valid_b16 - clock_b16) * 1e9
    let access_count_b = access_count_b + 1
    if access_b16 > access_ns_b
      let access_ns_b = access_b16
    end
  end
end
let bits_read_b = bits_read_b + 1
let bits_wrong_b = bits_wrong_b + hold_wrong_b
let timed_clock = -1e9
meas tran timed_clock when v(clk)=$&half rise=1 from=60.000n
if timed_clock = -1e9
  let measure_failures = measure_failures + 1
end
let pre_b_end = -1e9
meas tran pre_b_end when v(xslice.az_b)=$&half fall=1 from=61.000n
if pre_b_end = -1e9
  let measure_failures = measure_failures + 1
end
let replica_fire = -1e9
meas tran replica_fire when v(xslice.xreplica.fire)=$&half rise=1 from=61.000n
if replica_fire = -1e9
  let measure_failures = measure_failures + 1
end
let chain_amp = -1e9
meas tran chain_amp when v(xslice.amp_chain_b)=$&half rise=1 from=61.000n
if chain_amp = -1e9
  let measure_failures = measure_failures + 1
end
let amp_b_rise = -1e9
meas tran amp_b_rise when v(xslice.amp_b)=$&half rise=1 from=61.000n
if amp_b_rise = -1e9
  let measure_failures = measure_failures + 1
end
let pre_b_end_ns = (pre_b_end - timed_clock) * 1e9
let replica_fire_ns = (replica_fire - timed_clock) * 1e9
let chain_amp_ns = (chain_amp - timed_clock) * 1e9
let amp_b_ns = (amp_b_rise - timed_clock) * 1e9
let amp_b_set_by_replica = 0
if replica_fire > chain_amp
  let amp_b_set_by_replica = 1
end
let rbl_b_at_fire = -1e9
meas tran rbl_b_at_fire find v(xslice.rbl_b) at=$&replica_fire
if rbl_b_at_fire = -1e9
  let measure_failures = measure_failures + 1
end
let vref_at_fire = -1e9
meas tran vref_at_fire find v(vref) at=$&replica_fire
if vref_at_fire = -1e9
  let measure_failures = measure_failures + 1
end
let rbl_b_at_amp = -1e9
meas tran rbl_b_at_amp find v(xslice.rbl_b) at=$&amp_b_rise
if rbl_b_at_amp = -1e9
  let measure_failures = measure_failures + 1
end
let vref_at_amp = -1e9
meas tran vref_at_amp find v(vref) at=$&amp_b_rise
if vref_at_amp = -1e9
  let measure_failures = measure_failures + 1
end
let below_vref_at_fire_mv = (vref_at_fire - rbl_b_at_fire) * 1e3
let below_vref_at_amp_b_mv = (vref_at_amp - rbl_b_at_amp) * 1e3
let amp_rise = -1e9
meas tran amp_rise when v(xslice.amp)=$&half rise=1 from=91.000n
if amp_rise = -1e9
  let measure_failures = measure_failures + 1
end
let rbl_at_amp = -1e9
meas tran rbl_at_amp find v(xslice.rbl) at=$&amp_rise
if rbl_at_amp = -1e9
  let measure_failures = measure_failures + 1
end
let vref_at_amp = -1e9
meas tran vref_at_amp find v(vref) at=$&amp_rise
if vref_at_amp = -1e9
  let measure_failures = measure_failures + 1
end
let rbl_least = -1e9
meas tran rbl_least min v(xslice.rbl) from=91.000n to=96.000n
if rbl_least = -1e9
  let measure_failures = measure_failures + 1
end
let below_vref_at_amp_mv = (vref_at_amp - rbl_at_amp) * 1e3
let rbl_swing_mv = (supply_level - rbl_least) * 1e3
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
  echo pre_b_end_ns = $&pre_b_end_ns
  echo replica_fire_ns = $&replica_fire_ns
  echo chain_amp_ns = $&chain_amp_ns
  echo amp_b_ns = $&amp_b_ns
  echo amp_b_set_by_replica = $&amp_b_set_by_replica
  echo below_vref_at_fire_mv = $&below_vref_at_fire_mv
  echo below_vref_at_amp_b_mv = $&below_vref_at_amp_b_mv
  echo below_vref_at_amp_mv = $&below_vref_at_amp_mv
  echo rbl_swing_mv = $&rbl_swing_mv
end
.endc
