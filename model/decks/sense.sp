model block: sense slice on the macro's phase generator, regeneration and phase instants against the rbl step

.include $ROOT/benches/sense_harness.spice

* reads at the first and second rises, the second one timed
* Timed reads restart at the handover, 50 ps before the second clock edge, so every source runs shift earlier there.
.param period = 10e-9
.param edge = 0.1e-9
.param rise1 = 1e-9
.param rise2 = {rise1 + period}
.param handover = {rise2 - edge/2 - 0.05e-9}
.param shift = 0
.param vref_level = {vdd - 0.13}
.param step = 0.1
.param prior = -0.3
.param step_begin = {rise2 + 0.1e-9}
.param step_end = {rise2 + 0.4e-9}
vclk_source clk_source 0 pulse(0 {vdd} {rise1 - edge/2 - shift} {edge} {edge} {period/2 - edge} {period})
vre_source re_source 0 {vdd}

* rbl from a pwl behind 1 kOhm once the precharge has let go
vrbl_source rbl_source 0 pwl({-shift} {vdd} {rise1 + 0.1e-9 - shift} {vdd} {rise1 + 0.4e-9 - shift} {vref_level + prior}
+ {rise1 + period/2 - shift} {vref_level + prior} {rise1 + period/2 + 0.3e-9 - shift} {vdd}
+ {step_begin - shift} {vdd} {step_end - shift} {vref_level + step})
rrbl rbl_source rbl 1k
crbl rbl 0 40f

xslice rbl vref pch refg rblg az amp 0 sao vdd vvdd 0 sense_slice

* output latch and isolation gate as in the macro, rd pin load
xoutput_latch rdq sao le vvdd 0 sg13g2_dlhq_1
xoutput_iso rd rdq vdd vdd 0 sg13g2_and2_1
crd rd 0 20f

* latch decision probe, out against outb
bdecision decision 0 v = v(xslice.out) - v(xslice.outb)

* instants and levels for the control block
.csparam handover_time = {handover}
.csparam rise_time = {rise2}
.csparam step_begin_time = {step_begin}
.csparam step_end_time = {step_end}
.csparam rbl_high = {vdd}
.csparam rbl_reference = {vref_level}

.tran 20e-12 {rise2 + 5e-9 - shift}

.control
set num_threads=1

* Each history read runs once from time zero to the handover with every node saved, the first one in
* the circuit as loaded, and the timed reads restart there from an .ic on every node, as in the offset
* bench. A step above zero follows a read of a 0 (prior -0.3 V), a step below zero a read of a 1.
foreach before -0.3 0.13
  if $before > 0
    alterparam prior = $before
    reset
  end
  tran 20e-12 $&handover_time
  write sense_history_$before
  destroy all
end
let celsius = @rrbl[temp]
alterparam shift = $&handover_time
reset
listing runnable > sense_trial.cir
foreach before -0.3 0.13
  shell python3 $ROOT/scripts/type_stimulus.py --restart sense_history_$before --circuit sense_trial.cir --celsius $&celsius --deck sense_trial_$before
  shell rm -f sense_history_$before
end
shell rm -f sense_trial.cir
let rise = rise_time - handover_time
let begin = step_begin_time - handover_time
let settle = step_end_time - handover_time

let index = 0
foreach before -0.3 0.13
  remcirc
  source sense_trial_$before
  shell rm -f sense_trial_$before
  save vdd clk pch az amp le sao rd decision xslice.inl xslice.inr xslice.net4
  foreach value @STEPS@
    if $value * $before < 0
      let level = rbl_reference + $value
      alter @vrbl_source[pwl] = [ 0 $&rbl_high $&begin $&rbl_high $&settle $&level ]
      run
      let from = rise - 0.5e-9
      let supply = -1e9
      meas tran supply find v(vdd) at=0.5e-9
      let half = supply / 2
      let t_clk = -1e9
      meas tran t_clk when v(clk)=$&half rise=1 from=$&from
      let t_release = -1e9
      meas tran t_release when v(pch)=$&half fall=1 from=$&rise
      let t_az = -1e9
      meas tran t_az when v(az)=$&half fall=1 from=$&rise
      let t_amp = -1e9
      meas tran t_amp when v(amp)=$&half rise=1 from=$&rise
      let t_le = -1e9
      meas tran t_le when v(le)=$&half rise=1 from=$&rise
      let settled = rise + 4.5e-9
      let decision_end = -1e9
      meas tran decision_end find v(decision) at=$&settled
      let target = half
      if decision_end < 0
        let target = -half
      end
      let t_decide = -1e9
      meas tran t_decide when v(decision)=$&target cross=last from=$&t_az
      let t_rd = -1e9
      meas tran t_rd when v(rd)=$&half cross=last from=$&t_az
      let inl_sample = -1e9
      meas tran inl_sample find v(xslice.inl) at=$&t_az
      let inr_sample = -1e9
      meas tran inr_sample find v(xslice.inr) at=$&t_az
      let net4_sample = -1e9
      meas tran net4_sample find v(xslice.net4) at=$&t_az
      let before_amp = t_amp - 20e-12
      let inl_amp = -1e9
      meas tran inl_amp find v(xslice.inl) at=$&before_amp
      let inr_amp = -1e9
      meas tran inr_amp find v(xslice.inr) at=$&before_amp
      let net4_amp = -1e9
      meas tran net4_amp find v(xslice.net4) at=$&before_amp
      let sao_end = -1e9
      meas tran sao_end find v(sao) at=$&settled
      let rd_end = -1e9
      meas tran rd_end find v(rd) at=$&settled
      echo step_v_$&index = $value
      echo t_clk_$&index = $&t_clk
      echo t_release_$&index = $&t_release
      echo t_az_$&index = $&t_az
      echo t_amp_$&index = $&t_amp
      echo t_le_$&index = $&t_le
      echo t_decide_$&index = $&t_decide
      echo decision_end_$&index = $&decision_end
      echo t_rd_$&index = $&t_rd
      echo inl_sample_$&index = $&inl_sample
      echo inr_sample_$&index = $&inr_sample
      echo net4_sample_$&index = $&net4_sample
      echo inl_amp_$&index = $&inl_amp
      echo inr_amp_$&index = $&inr_amp
      echo net4_amp_$&index = $&net4_amp
      echo sao_end_$&index = $&sao_end
      echo rd_end_$&index = $&rd_end
      destroy all
      let index = index + 1
    end
  end
end
echo runs = $&index
.endc

.end
