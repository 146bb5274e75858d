sense slice alone on a 40 fF read bitline, a 1 and a 0 from either previous read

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
.param tstop = {t1 + period + 0.1e-9}

* bitline levels after precharge, against vref at the sample instant
.param high_level = {vref_level + 0.1}
.param low_level = {vref_level - 0.3}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* reference, 10 pF stands for the on-chip mos decoupling
vrefsource refsource 0 {vref_level}
rref refsource vref 2k
cdecouple vref 0 10p

* phase drivers, each pwl is the complement of its pin
vpchsource pchsource 0 pwl(0 0 {t0+tpch} 0 {t0+tpch+edge} {vdd} {t0+5e-9} {vdd} {t0+5e-9+edge} 0
+ {t1+tpch} 0 {t1+tpch+edge} {vdd} {t1+5e-9} {vdd} {t1+5e-9+edge} 0)
vrblgsource rblgsource 0 pwl(0 0 {t0+gap} 0 {t0+gap+edge} {vdd} {t0+tsmp+2*gap} {vdd} {t0+tsmp+2*gap+edge} 0
+ {t1+gap} 0 {t1+gap+edge} {vdd} {t1+tsmp+2*gap} {vdd} {t1+tsmp+2*gap+edge} 0)
vrefgsource refgsource 0 pwl(0 {vdd} {t0+2*gap} {vdd} {t0+2*gap+edge} 0 {t0+tsmp+gap} 0 {t0+tsmp+gap+edge} {vdd}
+ {t1+2*gap} {vdd} {t1+2*gap+edge} 0 {t1+tsmp+gap} 0 {t1+tsmp+gap+edge} {vdd})
vazsource azsource 0 pwl(0 {vdd} {t0+2*gap} {vdd} {t0+2*gap+edge} 0 {t0+tsmp} 0 {t0+tsmp+edge} {vdd}
+ {t1+2*gap} {vdd} {t1+2*gap+edge} 0 {t1+tsmp} 0 {t1+tsmp+edge} {vdd})
vampsource ampsource 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+tamp} {vdd} {t0+tamp+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+tamp} {vdd} {t1+tamp+edge} 0)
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

* bitlines: each source follows the precharge and then settles at its read level through 2 kOhm
vonesource onesource 0 pwl(0 {vdd} {t0+tpch} {vdd} {t0+tpch+edge} {high_level} {t0+5e-9} {high_level}
+ {t0+5e-9+edge} {vdd} {t1+tpch} {vdd} {t1+tpch+edge} {low_level} {t1+5e-9} {low_level} {t1+5e-9+edge} {vdd})
vzerosource zerosource 0 pwl(0 {vdd} {t0+tpch} {vdd} {t0+tpch+edge} {low_level} {t0+5e-9} {low_level}
+ {t0+5e-9+edge} {vdd} {t1+tpch} {vdd} {t1+tpch+edge} {high_level} {t1+5e-9} {high_level} {t1+5e-9+edge} {vdd})
rone onesource rblone 2k
rzero zerosource rblzero 2k
crblone rblone 0 40f
crblzero rblzero 0 40f

* slice that reads a 1 and then a 0, and slice that reads a 0 and then a 1
xone rblone vref pch refg rblg az amp iso saoone vdd vdd 0 sense_slice
xnextone nextone saoone vdrive 0 sg13g2_inv_1
xzero rblzero vref pch refg rblg az amp iso saozero vdd vdd 0 sense_slice
xnextzero nextzero saozero vdrive 0 sg13g2_inv_1

.tran 5e-12 {tstop}

* bitline against vref at the sample instant, as the rbl gate opens
.meas tran rbl_one find v(rblone) at={t0+tsmp+2*gap}
.meas tran rbl_zero find v(rblzero) at={t0+tsmp+2*gap}
.meas tran vref_sample find v(vref) at={t0+tsmp+2*gap}
.meas tran step_one_mv param='1000*(rbl_one - vref_sample)'
.meas tran step_zero_mv param='1000*(rbl_zero - vref_sample)'

* the four reads, 1 ns after amp
.meas tran one_first find v(saoone) at={t0+tamp+1e-9}
.meas tran one_second find v(saoone) at={t1+tamp+1e-9}
.meas tran zero_first find v(saozero) at={t0+tamp+1e-9}
.meas tran zero_second find v(saozero) at={t1+tamp+1e-9}
.meas tran reads_wrong param='(one_first < vdd/2 ? 1 : 0) + (one_second > vdd/2 ? 1 : 0) + (zero_first > vdd/2 ? 1 : 0) + (zero_second < vdd/2 ? 1 : 0)'

.control
set num_threads=1
run
quit
.endc

.end
