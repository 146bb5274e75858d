sense slice auto-zero settling from either previous read, with read energy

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

* supplies, each slice on its own pair so that its energy can be read
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vddone vddone 0 {vdd}
vvddone vvddone 0 {vdd}
vddzero vddzero 0 {vdd}
vvddzero vvddzero 0 {vdd}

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
vfirstsource firstsource 0 pwl(0 {vdd} {t0+tpch} {vdd} {t0+tpch+edge} 0 {t0+5e-9} 0 {t0+5e-9+edge} {vdd})
vsecondsource secondsource 0 pwl(0 {vdd} {t1+tpch} {vdd} {t1+tpch+edge} 0 {t1+5e-9} 0 {t1+5e-9+edge} {vdd})
rpch pchsource pchin 1k
rrblg rblgsource rblgin 1k
rrefg refgsource refgin 1k
raz azsource azin 1k
ramp ampsource ampin 1k
rfirst firstsource firstin 1k
rsecond secondsource secondin 1k
xdrvpch pch pchin vdrive 0 sg13g2_inv_1
xdrvrblg rblg rblgin vdrive 0 sg13g2_inv_1
xdrvrefg refg refgin vdrive 0 sg13g2_inv_1
xdrvaz az azin vdrive 0 sg13g2_inv_1
xdrvamp amp ampin vdrive 0 sg13g2_inv_1
xdrvfirst wordfirst firstin vdrive 0 sg13g2_inv_1
xdrvsecond wordsecond secondin vdrive 0 sg13g2_inv_1

* stored data of the read stacks
vhighsource highsource 0 {vdd}
rhigh highsource storedzero 1k
rlow 0 storedone 1k

* awake
visosource isosource 0 0
riso isosource iso 1k

* slice that reads a 1 and then a 0, 40 fF estimates 64 read-port drains and wire
xonefirsttop rblone wordfirst onefirst 0 sg13_lv_nmos w=0.5u l=0.13u
xonefirstdata onefirst storedone 0 0 sg13_lv_nmos w=0.5u l=0.13u
xonesecondtop rblone wordsecond onesecond 0 sg13_lv_nmos w=0.5u l=0.13u
xoneseconddata onesecond storedzero 0 0 sg13_lv_nmos w=0.5u l=0.13u
crblone rblone 0 40f
xafterone rblone vref pch refg rblg az amp iso saoone vddone vvddone 0 sense_slice
xnextone nextone saoone vdrive 0 sg13g2_inv_1

* slice that reads a 0 and then a 1
xzerofirsttop rblzero wordfirst zerofirst 0 sg13_lv_nmos w=0.5u l=0.13u
xzerofirstdata zerofirst storedzero 0 0 sg13_lv_nmos w=0.5u l=0.13u
xzerosecondtop rblzero wordsecond zerosecond 0 sg13_lv_nmos w=0.5u l=0.13u
xzeroseconddata zerosecond storedone 0 0 sg13_lv_nmos w=0.5u l=0.13u
crblzero rblzero 0 40f
xafterzero rblzero vref pch refg rblg az amp iso saozero vddzero vvddzero 0 sense_slice
xnextzero nextzero saozero vdrive 0 sg13g2_inv_1

* trip points, from a slice held in auto-zero for the whole run
vholdlow holdlow 0 0
vholdhigh holdhigh 0 {vdd}
rholdlow holdlow holdlowin 1k
rholdhigh holdhigh holdhighin 1k
xdrvon holdon holdlowin vdrive 0 sg13g2_inv_1
xdrvoff holdoff holdhighin vdrive 0 sg13g2_inv_1
rtriprbl vdd triprbl 1k
ctriprbl triprbl 0 40f
xtrip triprbl vref holdon holdon holdoff holdon holdoff iso saotrip vdd vdd 0 sense_slice
xnexttrip nexttrip saotrip vdrive 0 sg13g2_inv_1

.tran 5e-12 {tstop}

* inl and inr against their trip points at the end of the precharge phase, as the az driver starts
.meas tran inl_one find v(xafterone.inl) at={t1+tsmp}
.meas tran inr_one find v(xafterone.inr) at={t1+tsmp}
.meas tran inl_zero find v(xafterzero.inl) at={t1+tsmp}
.meas tran inr_zero find v(xafterzero.inr) at={t1+tsmp}
.meas tran inl_trip find v(xtrip.inl) at={t1+tsmp}
.meas tran inr_trip find v(xtrip.inr) at={t1+tsmp}
.meas tran inl_settle_1_mv param='1000*(inl_one - inl_trip)'
.meas tran inr_settle_1_mv param='1000*(inr_one - inr_trip)'
.meas tran inl_settle_0_mv param='1000*(inl_zero - inl_trip)'
.meas tran inr_settle_0_mv param='1000*(inr_zero - inr_trip)'

* the four reads
.meas tran one_first find v(saoone) at={t0+tamp+1e-9}
.meas tran one_second find v(saoone) at={t1+tamp+1e-9}
.meas tran zero_first find v(saozero) at={t0+tamp+1e-9}
.meas tran zero_second find v(saozero) at={t1+tamp+1e-9}
.meas tran reads_wrong param='(one_first < vdd/2 ? 1 : 0) + (one_second > vdd/2 ? 1 : 0) + (zero_first > vdd/2 ? 1 : 0) + (zero_second < vdd/2 ? 1 : 0)'

* latch to 90 % of the rails after amp, second read
* A read of a 0 can reach the rails during sampling, before amp, and then counts as 0 ns.
.meas tran amp_second when v(amp)={vdd/2} rise=1 td={t1}
.meas tran high_read_0 when v(xafterone.out)={0.9*vdd} rise=1 td={t1}
.meas tran low_read_0 when v(xafterone.outb)={0.1*vdd} fall=1 td={t1}
.meas tran high_read_1 when v(xafterzero.outb)={0.9*vdd} rise=1 td={t1}
.meas tran low_read_1 when v(xafterzero.out)={0.1*vdd} fall=1 td={t1}
.meas tran rails_read_0 param='high_read_0 > low_read_0 ? high_read_0 : low_read_0'
.meas tran rails_read_1 param='high_read_1 > low_read_1 ? high_read_1 : low_read_1'
.meas tran latch_read_0_ns param='rails_read_0 > amp_second ? 1e9*(rails_read_0 - amp_second) : 0'
.meas tran latch_read_1_ns param='rails_read_1 > amp_second ? 1e9*(rails_read_1 - amp_second) : 0'

* energy of the second cycle, and the supply current once the latch has settled
.meas tran charge_vdd_read_0 integ i(vddone) from={t1} to={t1+period}
.meas tran charge_vvdd_read_0 integ i(vvddone) from={t1} to={t1+period}
.meas tran charge_vdd_read_1 integ i(vddzero) from={t1} to={t1+period}
.meas tran charge_vvdd_read_1 integ i(vvddzero) from={t1} to={t1+period}
.meas tran energy_read_0_fj param='-1e15*vdd*(charge_vdd_read_0 + charge_vvdd_read_0)'
.meas tran energy_read_1_fj param='-1e15*vdd*(charge_vdd_read_1 + charge_vvdd_read_1)'
.meas tran current_vvdd_read_0 find i(vvddone) at={t1+4.5e-9}
.meas tran current_vvdd_read_1 find i(vvddzero) at={t1+4.5e-9}
.meas tran static_vvdd_read_0_na param='-1e9*current_vvdd_read_0'
.meas tran static_vvdd_read_1_na param='-1e9*current_vvdd_read_1'

.control
set num_threads=1
run
quit
.endc

.end
