sense slice input offset as a plain latch, bisection on the rbl step

* timing from each clock rise, stretched at 1.08 V for the slow phase generator
.param vref_level = {vdd - 0.13}
.param edge = 50e-12
.param gap = 30e-12
.param t0 = 1e-9
.param period = 10e-9
.param t1 = {t0 + period}
.param tpch = {vdd < 1.15 ? 1.0e-9 : 0.6e-9}
.param tsmp = {vdd < 1.15 ? 1.6e-9 : 1.0e-9}
.param tamp = {vdd < 1.15 ? 2.2e-9 : 1.4e-9}
.param tdecide = {t1 + tamp + 1.0e-9}
.param tstop = {tdecide + 0.1e-9}

* trial step, and the step of the read before it (0.13 V reads a 1, -0.3 V a 0)
.param step = 0
.param prior = 0.13

* supplies
vdd vdd 0 {vdd}
vvdd vvdd 0 {vdd}
vdrive vdrive 0 {vdd}

* reference, 10 pF stands for the on-chip mos decoupling
vrefsource refsource 0 {vref_level}
rref refsource vref 2k
cdecouple vref 0 10p

* rbl from a pwl behind 1 kOhm, 40 fF estimates 64 read-port drains and wire
vrblsource rblsource 0 pwl(0 {vdd} {t0+tpch} {vdd} {t0+tpch+0.3e-9} {vref_level+prior}
+ {t0+5e-9} {vref_level+prior} {t0+5.3e-9} {vdd} {t1+tpch} {vdd} {t1+tpch+0.3e-9} {vref_level+step})
rrbl rblsource rbl 1k
crbl rbl 0 40f

* phase drivers, each pwl is the complement of its pin
* The latch switches stay closed through the precharge phase, so with the
* auto-zero switches they tie inl, out, inr and outb to one level. Neither
* inverter stores its own trip point, and both open together at the end.
vpchsource pchsource 0 pwl(0 0 {t0+tpch} 0 {t0+tpch+edge} {vdd} {t0+5e-9} {vdd} {t0+5e-9+edge} 0
+ {t1+tpch} 0 {t1+tpch+edge} {vdd})
vrblgsource rblgsource 0 pwl(0 0 {t0+gap} 0 {t0+gap+edge} {vdd} {t0+tsmp+2*gap} {vdd} {t0+tsmp+2*gap+edge} 0
+ {t1+gap} 0 {t1+gap+edge} {vdd} {t1+tsmp+2*gap} {vdd} {t1+tsmp+2*gap+edge} 0)
vrefgsource refgsource 0 pwl(0 {vdd} {t0+2*gap} {vdd} {t0+2*gap+edge} 0 {t0+tsmp+gap} 0 {t0+tsmp+gap+edge} {vdd}
+ {t1+2*gap} {vdd} {t1+2*gap+edge} 0 {t1+tsmp+gap} 0 {t1+tsmp+gap+edge} {vdd})
vazsource azsource 0 pwl(0 {vdd} {t0+2*gap} {vdd} {t0+2*gap+edge} 0 {t0+tsmp} 0 {t0+tsmp+edge} {vdd}
+ {t1+2*gap} {vdd} {t1+2*gap+edge} 0 {t1+tsmp} 0 {t1+tsmp+edge} {vdd})
vampsource ampsource 0 pwl(0 0 {t0+tsmp} 0 {t0+tsmp+edge} {vdd} {t0+tamp} {vdd} {t0+tamp+edge} 0
+ {t1+tsmp} 0 {t1+tsmp+edge} {vdd} {t1+tamp} {vdd} {t1+tamp+edge} 0)
rpch pchsource pchin 1k
rrblg rblgsource rblgin 1k
rrefg refgsource refgin 1k
raz azsource azin 1k
ramp ampsource ampin 1k
xdrvpch pch pchin vdrive 0 sg13g2_inv_1
xdrvrblg rblg rblgin vdrive 0 sg13g2_inv_1
xdrvrefg refg refgin vdrive 0 sg13g2_inv_1
xdrvaz az azin vdrive 0 sg13g2_inv_1
xdrvamp amp ampin vdrive 0 sg13g2_inv_1

* awake
visosource isosource 0 0
riso isosource iso 1k

xslice rbl vref pch refg rblg az amp iso sao vdd vvdd 0 sense_slice
xnext saob sao vdrive 0 sg13g2_inv_1

* decision instant, read back by the control block
vdecide decide 0 {tdecide}
.tran 5e-12 {tstop}

.control
set num_threads=1
save sao decide

* equalizing erases the last read, so one bisection after a read of a 1, to 0.08 mV
alterparam prior = 0.13
let low = -0.16
let high = 0.16
repeat 12
  let middle = (low + high) / 2
  alterparam step = $&middle
  reset
  run
  let instant = v(decide)[0]
  meas tran decision find v(sao) at=$&instant
  set reading = "$&decision"
  destroy all
  if $reading > 0.6
    let high = middle
  else
    let low = middle
  end
end
if high > 0.1598 or low < -0.1598
  echo "offset outside the 160 mV bracket"
  quit 1
end
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc

.end
