model block: read bitline, read current of the far cell, leakage of the other cells, capacitance

.include $ROOT/cells/column.spice

.option klu

vdd vdd 0 {vdd}
vrbl rbl 0 dc {vdd} ac 1
vrbl_b rbl_b 0 {vdd}
vrwl rwl63 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vref vref 0 {vdd - 0.13}

* every write wordline, every other read wordline and every port b wordline off
xcolumn vdd 0 wbl wblb rbl rbl_b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl63
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column

* sense slice on its bitline in auto-zero, precharge and rbl gate off
xslice rbl vref 0 vdd 0 vdd 0 0 sao vdd vdd 0 sense_slice

* the other 63 cells hold 0, the leakiest data for a read of a 1
@STATES@

.control
set num_threads=1
tran 10p 0.3n
let last = length(time) - 1
let i_on = -i(vrbl)[last]
let q_far = v(xcolumn.xcell63.q)[last]
let q_near = v(xcolumn.xcell0.q)[last]
echo i_on = $&i_on
echo q_far = $&q_far
echo q_near = $&q_near
alter vrwl dc = 0
tran 10p 0.3n
let last = length(time) - 1
let i_off = -i(vrbl)[last]
echo i_off = $&i_off
ac lin 1 10meg 10meg
let c_rbl = abs(imag(i(vrbl))) / (2 * pi * 10e6)
echo c_rbl = $&c_rbl
.endc

.end
