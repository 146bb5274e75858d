model block: read address registers, predecoders and the far row's read wordline pulse

.include $ROOT/benches/sense_harness.spice
.include $ROOT/cells/column.spice

.param period = 10e-9
.param edge = 0.1e-9
.param rise1 = 1e-9
.param rise2 = {rise1 + period}
vclk_source clk_source 0 pulse(0 {vdd} {rise1 - edge/2} {edge} {edge} {period/2 - edge} {period})
vre_source re_source 0 {vdd}

* address goes from row 0 to row 63 at the clock fall before the timed rise
vaddress address_source 0 pwl(0 0 {rise1 + period/2} 0 {rise1 + period/2 + edge} {vdd})
rra0 address_source ra0 200
rra1 address_source ra1 200
rra2 address_source ra2 200
rra3 address_source ra3 200
rra4 address_source ra4 200
rra5 address_source ra5 200
xra_register0 raq0 ck ra0 vvdd vvdd 0 sg13g2_dfrbpq_1
xra_register1 raq1 ck ra1 vvdd vvdd 0 sg13g2_dfrbpq_1
xra_register2 raq2 ck ra2 vvdd vvdd 0 sg13g2_dfrbpq_1
xra_register3 raq3 ck ra3 vvdd vvdd 0 sg13g2_dfrbpq_1
xra_register4 raq4 ck ra4 vvdd vvdd 0 sg13g2_dfrbpq_1
xra_register5 raq5 ck ra5 vvdd vvdd 0 sg13g2_dfrbpq_1

* predecoders with the nand3 inputs and lines of the rows that are not built
xrpre0 raq0 raq1 en_r rp0_0 rp0_1 rp0_2 rp0_3 vvdd 0 wordline_predecoder
xrpre1 raq2 raq3 en_r rp1_0 rp1_1 rp1_2 rp1_3 vvdd 0 wordline_predecoder
xrpre2 raq4 raq5 en_r rp2_0 rp2_1 rp2_2 rp2_3 vvdd 0 wordline_predecoder
xrload0_0 rp0_0 vvdd 0 predecode_load gates=14
xrload0_1 rp0_1 vvdd 0 predecode_load gates=14
xrload0_2 rp0_2 vvdd 0 predecode_load gates=14
xrload0_3 rp0_3 vvdd 0 predecode_load gates=14
xrload1_0 rp1_0 vvdd 0 predecode_load gates=14
xrload1_1 rp1_1 vvdd 0 predecode_load gates=14
xrload1_2 rp1_2 vvdd 0 predecode_load gates=14
xrload1_3 rp1_3 vvdd 0 predecode_load gates=14
xrload2_0 rp2_0 vvdd 0 predecode_load gates=14
xrload2_1 rp2_1 vvdd 0 predecode_load gates=14
xrload2_2 rp2_2 vvdd 0 predecode_load gates=14
xrload2_3 rp2_3 vvdd 0 predecode_load gates=14

* far row: driver, 15 cells of load and the cell of the critical bit
xrwl63 rp0_3 rp1_3 rp2_3 0 rwl63 vvdd 0 wordline_driver
xrwl0 rp0_0 rp1_0 rp2_0 0 rwl0 vvdd 0 wordline_driver
xrow_load63 0 rwl63 0 vdd 0 row_load
xcell63 0 rwl63 0 vdd vdd vdd vdd vdd 0 bitcell

vrise rise_instant 0 {rise2}
.tran 20e-12 {rise2 + 3e-9}

.control
set num_threads=1
save clk rwl63 en_r rise_instant vdd
run
let rise = v(rise_instant)[0]
let from = rise - 0.5e-9
let supply = v(vdd)[0]
let half = supply / 2
let t_clk = -1e9
let t_en_r = -1e9
let t_rwl = -1e9
let t_rwl_end = -1e9
let rwl_top = -1e9
meas tran t_clk when v(clk)=$&half rise=1 from=$&from
meas tran t_en_r when v(en_r)=$&half rise=1 from=$&rise
meas tran t_rwl when v(rwl63)=$&half rise=1 from=$&rise
meas tran t_rwl_end when v(rwl63)=$&half fall=1 from=$&rise
let late = rise + 2.5e-9
meas tran rwl_top max v(rwl63) from=$&rise to=$&late
echo t_clk = $&t_clk
echo t_en_r = $&t_en_r
echo t_rwl = $&t_rwl
echo t_rwl_end = $&t_rwl_end
echo rwl_top = $&rwl_top
.endc

.end
