model block: output latch and isolation gate into the rd pin load

vdd vdd 0 {vdd}
.param edge = 0.1e-9

* data through an inverter as from the slice, gate from a buffer as from the phase generator
vdata data_source 0 pwl(0 {vdd} 2e-9 {vdd} {2e-9 + edge} 0 4e-9 0 {4e-9 + edge} {vdd}
+ 8e-9 {vdd} {8e-9 + edge} 0 12e-9 0 {12e-9 + edge} {vdd})
vgate gate_source 0 pwl(0 {vdd} 6e-9 {vdd} {6e-9 + edge} 0 9e-9 0 {9e-9 + edge} {vdd}
+ 10e-9 {vdd} {10e-9 + edge} 0 13e-9 0 {13e-9 + edge} {vdd})
xdata sao data_source vdd 0 sg13g2_inv_1
xgate le gate_source vdd 0 sg13g2_buf_4
xgate_load le vdd 0 phase_load count=15
xoutput_latch rdq sao le vdd 0 sg13g2_dlhq_1
xoutput_iso rd rdq vdd vdd 0 sg13g2_and2_1
crd rd 0 20f

.subckt phase_load in vdd vss count=15
xn vss in vss vss sg13_lv_nmos w={count*0.74u} l=0.13u
xp vdd in vdd vdd sg13_lv_pmos w={count*1.12u} l=0.13u
.ends phase_load

.tran 5e-12 15e-9

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
* transparent: data edges at 2 ns (sao rises) and 4 ns (sao falls)
let t_dq_rise = -1e9
let t_dq_fall = -1e9
let t_gq_rise = -1e9
let t_gq_fall = -1e9
meas tran sao_up when v(sao)=$&half rise=1 from=1.5e-9
meas tran rd_up when v(rd)=$&half rise=1 from=1.5e-9
meas tran sao_down when v(sao)=$&half fall=1 from=3.5e-9
meas tran rd_down when v(rd)=$&half fall=1 from=3.5e-9
* gate opening on settled data: sao rises at 8 ns and the gate at 9 ns, sao falls at 12 ns and the gate at 13 ns
meas tran gate_up when v(le)=$&half rise=1 from=8.5e-9
meas tran rd_gate_up when v(rd)=$&half rise=1 from=8.5e-9
meas tran gate_down when v(le)=$&half rise=1 from=12.5e-9
meas tran rd_gate_down when v(rd)=$&half fall=1 from=12.5e-9
let t_dq_rise = rd_up - sao_up
let t_dq_fall = rd_down - sao_down
let t_gq_rise = rd_gate_up - gate_up
let t_gq_fall = rd_gate_down - gate_down
echo t_dq_rise = $&t_dq_rise
echo t_dq_fall = $&t_dq_fall
echo t_gq_rise = $&t_gq_rise
echo t_gq_fall = $&t_gq_fall
.endc

.end
