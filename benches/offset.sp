sense slice input offset with auto-zero, on the macro's phase generator, bisection on the rbl step

.include $ROOT/benches/sense_harness.spice

* the slice precharges from time zero, reads the prior step at the first rise and the trial step at the second
* Trials restart at the handover, 50 ps before the second clock edge, so every source runs shift earlier there.
.param period = 10e-9
.param edge = 0.1e-9
.param rise1 = 1e-9
.param rise2 = {rise1 + period}
.param decide = {rise2 + period/2 - 0.5e-9}
.param handover = {rise2 - edge/2 - 0.05e-9}
.param shift = 0
.param vref_level = {vdd - 0.13}
vclk_source clk_source 0 pulse(0 {vdd} {rise1 - edge/2 - shift} {edge} {edge} {period/2 - edge} {period})
vre_source re_source 0 {vdd}

* trial step, and the step of the read before it (0.13 V reads a 1, -0.3 V a 0)
.param step = 0
.param prior = 0.13
.param step_begin = {rise2 + 0.1e-9}
.param step_end = {rise2 + 0.4e-9}

* rbl from a pwl behind 1 kOhm once the precharge has let go, 40 fF estimates 64 read-port drains and wire
vrbl_source rbl_source 0 pwl({-shift} {vdd} {rise1 + 0.1e-9 - shift} {vdd} {rise1 + 0.4e-9 - shift} {vref_level + prior}
+ {rise1 + period/2 - shift} {vref_level + prior} {rise1 + period/2 + 0.3e-9 - shift} {vdd}
+ {step_begin - shift} {vdd} {step_end - shift} {vref_level + step})
rrbl rbl_source rbl 1k
crbl rbl 0 40f

xslice rbl vref pch refg rblg az amp 0 sao vdd vvdd 0 sense_slice
xnext sao_b sao vvdd 0 sg13g2_inv_1

* instants and levels for the control block
.csparam handover_time = {handover}
.csparam decide_time = {decide}
.csparam step_begin_time = {step_begin}
.csparam step_end_time = {step_end}
.csparam rbl_high = {vdd}
.csparam rbl_reference = {vref_level}

.tran 50e-12 {decide + 0.1e-9 - shift}

.control
set num_threads=1

* Each history read runs once from time zero to the handover with every node saved, the first one in
* the circuit as loaded. The trials run in an expanded copy of the circuit, taken with the sources
* shifted to the handover, which keeps this sample's mismatch. Each trial starts from an .ic on every
* node and gets its step through alter. The circuit before is removed ahead of each copy, so no trial
* can run in it.
foreach before 0.13 -0.3
  if $before < 0
    alterparam prior = $before
    reset
  end
  tran 50e-12 $&handover_time
  write offset_history_$before
  destroy all
end
let celsius = @rrbl[temp]
alterparam shift = $&handover_time
reset
listing runnable > offset_trial.cir
foreach before 0.13 -0.3
  shell python3 $ROOT/scripts/type_stimulus.py --restart offset_history_$before --circuit offset_trial.cir --celsius $&celsius --deck offset_trial_$before
  shell rm -f offset_history_$before
end
shell rm -f offset_trial.cir
let instant = decide_time - handover_time
let rise = step_begin_time - handover_time
let settle = step_end_time - handover_time

* one search after a read of a 0 and one after a read of a 1, each to the 0.625 mV cell of a bisection
* over 160 mV either side of VREF
* Each trial lands on that bisection's grid, so the answer is the same wherever a search starts. The
* first search starts 20 mV either side of 16.25 mV below VREF, near the mean offset, and the second
* 2.5 mV either side of the first answer. A bracket that ends on an edge it never tried grows eightfold
* away from that edge, up to 160 mV.
let grid = 0.16 / 256
let centre = -26 * grid
let reach = 32 * grid
foreach before -0.3 0.13
  remcirc
  source offset_trial_$before
  shell rm -f offset_trial_$before
  save sao
  let low = centre - reach
  let high = centre + reach
  let span = 2 * reach
  let low_tried = 0
  let high_tried = 0
  let searching = 1
  while searching > 0
    let middle = low + grid * floor(nint((high - low) / grid) / 2)
    let level = rbl_reference + middle
    alter @vrbl_source[pwl] = [ 0 $&rbl_high $&rise $&rbl_high $&settle $&level ]
    run
    let decision = -1e9
    meas tran decision find v(sao) at=$&instant
    set reading = "$&decision"
    destroy all
    if $reading < -1
      echo "decision measure failed"
      quit 1
    end
    if $reading > 0.6
      let high = middle
      let high_tried = 1
    else
      let low = middle
      let low_tried = 1
    end
    if high - low < 1.5 * grid
      let searching = 0
      let span = 8 * span
      if low_tried = 0 and low > -0.1599
        let low = high - span
        let searching = 1
      end
      if high_tried = 0 and high < 0.1599
        let high = low + span
        let searching = 1
      end
      if low < -0.16
        let low = -0.16
      end
      if high > 0.16
        let high = 0.16
      end
    end
  end
  if high > 0.1599 or low < -0.1599
    echo "offset outside the 160 mV bracket"
    quit 1
  end
  if $before > 0
    let after_one = 1000 * (low + high) / 2
  else
    let after_zero = 1000 * (low + high) / 2
  end
  let centre = low
  let reach = 4 * grid
end

* the midpoint is the offset, half the difference is the memory of the last read
let offset_after_1_mv = after_one
let offset_after_0_mv = after_zero
let offset_mv = (after_one + after_zero) / 2
print offset_after_1_mv
print offset_after_0_mv
print offset_mv
.endc

.end
