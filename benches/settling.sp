sense slice auto-zero settling from either previous read, on the macro's phase generator

.include $ROOT/cells/column.spice
.include $ROOT/benches/sense_harness.spice

* clock from 1 ns, reads sampled at the second and third rises
.param period = 10e-9
.param edge = 0.1e-9
.param rise1 = {1e-9 + period}
.param rise2 = {1e-9 + 2*period}
.param fall0 = {1e-9 + period/2}
.param tstop = {rise2 + period/2 + 1e-9}
vclk_source clk_source 0 pulse(0 {vdd} {1e-9 - edge/2} {edge} {edge} {period/2 - edge} {period})
vre_source re_source 0 pwl(0 0 {fall0} 0 {fall0 + edge} {vdd})

* per-slice supply ammeters, positive into the slice
vvdd_one vvdd vvdd_one 0
vvdd_zero vvdd vvdd_zero 0

* read stacks as in the cell, on wordlines from the read enable through a predecoder and row drivers
* with their loads, so that each wordline has the macro's delay and width, selected at the clock rise
* as the address registers select them
vfirst select_first 0 pwl(0 {vdd} {rise2} {vdd} {rise2 + edge} 0)
vsecond select_second 0 pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
xpredecode 0 0 en_r word_enable word_enable1 word_enable2 word_enable3 vvdd 0 wordline_predecoder
xpredecode_load word_enable vvdd 0 predecode_load gates=14
xword_first word_enable select_first vvdd 0 word_first vvdd 0 wordline_driver
xword_second word_enable select_second vvdd 0 word_second vvdd 0 wordline_driver
xrow_first 0 word_first 0 vdd 0 row_load
xrow_second 0 word_second 0 vdd 0 row_load
vstored_high stored_zero 0 {vdd}
vstored_low stored_one 0 0

* slice that reads a 1 and then a 0, 40 fF estimates 64 read-port drains and wire
xone_first_top rbl_one word_first one_first 0 sg13_lv_nmos w=0.6u l=0.13u
xone_first_data one_first stored_one 0 0 sg13_lv_nmos w=0.9u l=0.13u
xone_second_top rbl_one word_second one_second 0 sg13_lv_nmos w=0.6u l=0.13u
xone_second_data one_second stored_zero 0 0 sg13_lv_nmos w=0.9u l=0.13u
crbl_one rbl_one 0 40f
xafter_one rbl_one vref pch refg rblg az amp 0 sao_one vdd vvdd_one 0 sense_slice
xnext_one next_one sao_one vvdd 0 sg13g2_inv_1

* slice that reads a 0 and then a 1
xzero_first_top rbl_zero word_first zero_first 0 sg13_lv_nmos w=0.6u l=0.13u
xzero_first_data zero_first stored_zero 0 0 sg13_lv_nmos w=0.9u l=0.13u
xzero_second_top rbl_zero word_second zero_second 0 sg13_lv_nmos w=0.6u l=0.13u
xzero_second_data zero_second stored_one 0 0 sg13_lv_nmos w=0.9u l=0.13u
crbl_zero rbl_zero 0 40f
xafter_zero rbl_zero vref pch refg rblg az amp 0 sao_zero vdd vvdd_zero 0 sense_slice
xnext_zero next_zero sao_zero vvdd 0 sg13g2_inv_1

* two slices on rbl steps of +50 and -50 mV against vref at the second read, for net4 at the amplify instant
.param vref_level = {vdd - 0.13}
vplus_source plus_source 0 pwl(0 {vdd} {rise2 + 0.1e-9} {vdd} {rise2 + 0.4e-9} {vref_level + 0.05})
vminus_source minus_source 0 pwl(0 {vdd} {rise2 + 0.1e-9} {vdd} {rise2 + 0.4e-9} {vref_level - 0.05})
rplus plus_source rbl_plus 1k
rminus minus_source rbl_minus 1k
cplus rbl_plus 0 40f
cminus rbl_minus 0 40f
xplus rbl_plus vref pch refg rblg az amp 0 sao_plus vdd vvdd 0 sense_slice
xnext_plus next_plus sao_plus vvdd 0 sg13g2_inv_1
xminus rbl_minus vref pch refg rblg az amp 0 sao_minus vdd vvdd 0 sense_slice
xnext_minus next_minus sao_minus vvdd 0 sg13g2_inv_1

* trip points, from a slice held in auto-zero for the whole run
rtrip_rbl vdd trip_rbl 1k
ctrip_rbl trip_rbl 0 40f
xtrip trip_rbl vref vdd vdd 0 vdd 0 0 sao_trip vdd vvdd 0 sense_slice
xnext_trip next_trip sao_trip vvdd 0 sg13g2_inv_1

.tran 5e-12 {tstop}

* inl and inr against their trip points as the az driver starts to switch, at the end of the second precharge phase
.meas tran inl_one find v(xafter_one.inl) when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran inr_one find v(xafter_one.inr) when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran inl_zero find v(xafter_zero.inl) when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran inr_zero find v(xafter_zero.inr) when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran inl_trip find v(xtrip.inl) when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran inr_trip find v(xtrip.inr) when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran inl_settle_1_mv param='1000*(inl_one - inl_trip)'
.meas tran inr_settle_1_mv param='1000*(inr_one - inr_trip)'
.meas tran inl_settle_0_mv param='1000*(inl_zero - inl_trip)'
.meas tran inr_settle_0_mv param='1000*(inr_zero - inr_trip)'

* precharge window, from the clock fall before the read to the sample instant
.meas tran sample_instant when v(xphase.az_raw)={vdd/2} fall=1 td={rise2}
.meas tran window_open when v(az)={vdd/2} rise=1 td={rise1}
.meas tran precharge_window_ns param='1e9*(sample_instant - window_open)'

* net4 of the two stepped slices when amp crosses half the supply, against the 100 mV between their rbls
.meas tran net4_plus find v(xplus.net4) when v(amp)={vdd/2} rise=1 td={rise2}
.meas tran net4_minus find v(xminus.net4) when v(amp)={vdd/2} rise=1 td={rise2}
.meas tran net4_split_mv param='1000*(net4_plus - net4_minus)'

* the four reads, late in each high phase
.meas tran one_first find v(sao_one) at={rise1 + period/2 - 0.5e-9}
.meas tran one_second find v(sao_one) at={rise2 + period/2 - 0.5e-9}
.meas tran zero_first find v(sao_zero) at={rise1 + period/2 - 0.5e-9}
.meas tran zero_second find v(sao_zero) at={rise2 + period/2 - 0.5e-9}
.meas tran reads_wrong param='(one_first < vdd/2 ? 1 : 0) + (one_second > vdd/2 ? 1 : 0) + (zero_first > vdd/2 ? 1 : 0) + (zero_second < vdd/2 ? 1 : 0)'

* latch to 90 % of the rails after the latch switches close, second read
* A read of a 0 can reach the rails during sampling, before amp, and then counts as 0 ns.
.meas tran amp_second when v(amp)={vdd/2} rise=1 td={rise2}
.meas tran high_read_0 when v(xafter_one.out)={0.9*vdd} rise=1 td={rise2}
.meas tran low_read_0 when v(xafter_one.outb)={0.1*vdd} fall=1 td={rise2}
.meas tran high_read_1 when v(xafter_zero.outb)={0.9*vdd} rise=1 td={rise2}
.meas tran low_read_1 when v(xafter_zero.out)={0.1*vdd} fall=1 td={rise2}
.meas tran rails_read_0 param='high_read_0 > low_read_0 ? high_read_0 : low_read_0'
.meas tran rails_read_1 param='high_read_1 > low_read_1 ? high_read_1 : low_read_1'
.meas tran latch_read_0_ns param='rails_read_0 > amp_second ? 1e9*(rails_read_0 - amp_second) : 0'
.meas tran latch_read_1_ns param='rails_read_1 > amp_second ? 1e9*(rails_read_1 - amp_second) : 0'

* energy of the second read, from the clock fall that opens its precharge phase, and the current once latched
.meas tran charge_read_0 integ i(vvdd_one) from={rise1 + period/2} to={rise2 + period/2}
.meas tran charge_read_1 integ i(vvdd_zero) from={rise1 + period/2} to={rise2 + period/2}
.meas tran energy_read_0_fj param='1e15*vdd*charge_read_0'
.meas tran energy_read_1_fj param='1e15*vdd*charge_read_1'
.meas tran current_read_0 find i(vvdd_one) at={rise2 + period/2 - 0.5e-9}
.meas tran current_read_1 find i(vvdd_zero) at={rise2 + period/2 - 0.5e-9}
.meas tran static_vvdd_read_0_na param='1e9*current_read_0'
.meas tran static_vvdd_read_1_na param='1e9*current_read_1'

.control
set num_threads=1
save v(az) v(xphase.az_raw) v(amp) v(sao_one) v(sao_zero) v(xafter_one.inl) v(xafter_one.inr) v(xafter_zero.inl) v(xafter_zero.inr)
+ v(xtrip.inl) v(xtrip.inr) v(xafter_one.out) v(xafter_one.outb) v(xafter_zero.out) v(xafter_zero.outb)
+ v(xplus.net4) v(xminus.net4) i(vvdd_one) i(vvdd_zero)
run
quit
.endc

.end
