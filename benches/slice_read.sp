sense slice alone on a 40 fF read bitline, a 1 and a 0 from either previous read

* phase instants at the pins from each clock rise, read from the phase generator of the settling bench
* The window opens after the clock fall before the read (fall) and closes after the rise.
* At 1.08 V the slow corner's instants apply, above it the typical ones.
.param slow = {vdd < 1.15 ? 1 : 0}
.param vref_level = {vdd - 0.13}
.param edge = 50e-12
.param period = 10e-9
.param t0 = 6e-9
.param t1 = {t0 + period}
.param fall0 = {t0 - period/2}
.param fall1 = {t1 - period/2}
.param pch_on = {slow ? 0.44e-9 : 0.29e-9}
.param rblg_off = {slow ? 1.23e-9 : 0.94e-9}
.param az_on = {slow ? 1.75e-9 : 1.33e-9}
.param refg_on = {slow ? 1.68e-9 : 1.28e-9}
.param amp_off = {slow ? 2.00e-9 : 1.57e-9}
.param pch_off = {slow ? 0.99e-9 : 0.71e-9}
.param az_off = {slow ? 1.55e-9 : 1.18e-9}
.param refg_off = {slow ? 1.50e-9 : 1.15e-9}
.param rblg_on = {slow ? 1.67e-9 : 1.26e-9}
.param amp_on = {slow ? 2.61e-9 : 2.09e-9}
.param tstop = {t1 + amp_on + 1.1e-9}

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
vpchsource pchsource 0 pwl(0 {vdd} {fall0+pch_on} {vdd} {fall0+pch_on+edge} 0 {t0+pch_off} 0 {t0+pch_off+edge} {vdd}
+ {fall1+pch_on} {vdd} {fall1+pch_on+edge} 0 {t1+pch_off} 0 {t1+pch_off+edge} {vdd})
vrblgsource rblgsource 0 pwl(0 0 {fall0+rblg_off} 0 {fall0+rblg_off+edge} {vdd} {t0+rblg_on} {vdd} {t0+rblg_on+edge} 0
+ {fall1+rblg_off} 0 {fall1+rblg_off+edge} {vdd} {t1+rblg_on} {vdd} {t1+rblg_on+edge} 0)
vrefgsource refgsource 0 pwl(0 {vdd} {fall0+refg_on} {vdd} {fall0+refg_on+edge} 0 {t0+refg_off} 0 {t0+refg_off+edge} {vdd}
+ {fall1+refg_on} {vdd} {fall1+refg_on+edge} 0 {t1+refg_off} 0 {t1+refg_off+edge} {vdd})
vazsource azsource 0 pwl(0 {vdd} {fall0+az_on} {vdd} {fall0+az_on+edge} 0 {t0+az_off} 0 {t0+az_off+edge} {vdd}
+ {fall1+az_on} {vdd} {fall1+az_on+edge} 0 {t1+az_off} 0 {t1+az_off+edge} {vdd})
vampsource ampsource 0 pwl(0 0 {fall0+amp_off} 0 {fall0+amp_off+edge} {vdd} {t0+amp_on} {vdd} {t0+amp_on+edge} 0
+ {fall1+amp_off} 0 {fall1+amp_off+edge} {vdd} {t1+amp_on} {vdd} {t1+amp_on+edge} 0)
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

* bitlines: each source holds vdd while the precharge is on, then settles at its read level through 2 kOhm
vonesource onesource 0 pwl(0 {vdd} {t0+pch_off} {vdd} {t0+pch_off+edge} {high_level} {fall1+pch_on} {high_level}
+ {fall1+pch_on+edge} {vdd} {t1+pch_off} {vdd} {t1+pch_off+edge} {low_level})
vzerosource zerosource 0 pwl(0 {vdd} {t0+pch_off} {vdd} {t0+pch_off+edge} {low_level} {fall1+pch_on} {low_level}
+ {fall1+pch_on+edge} {vdd} {t1+pch_off} {vdd} {t1+pch_off+edge} {high_level})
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
.meas tran rbl_one find v(rblone) at={t0+rblg_on}
.meas tran rbl_zero find v(rblzero) at={t0+rblg_on}
.meas tran vref_sample find v(vref) at={t0+rblg_on}
.meas tran step_one_mv param='1000*(rbl_one - vref_sample)'
.meas tran step_zero_mv param='1000*(rbl_zero - vref_sample)'

* the four reads, 1 ns after the latch switches close
.meas tran one_first find v(saoone) at={t0+amp_on+1e-9}
.meas tran one_second find v(saoone) at={t1+amp_on+1e-9}
.meas tran zero_first find v(saozero) at={t0+amp_on+1e-9}
.meas tran zero_second find v(saozero) at={t1+amp_on+1e-9}
.meas tran reads_wrong param='(one_first < vdd/2 ? 1 : 0) + (one_second > vdd/2 ? 1 : 0) + (zero_first > vdd/2 ? 1 : 0) + (zero_second < vdd/2 ? 1 : 0)'

.control
set num_threads=1
run
quit
.endc

.end
