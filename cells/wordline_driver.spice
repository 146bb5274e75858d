* predecoded wordline decoder and driver, used for both rwl and wwl

.subckt wordline_predecoder a0 a1 en p0 p1 p2 p3 vvdd vss

* address complements
xpa0 a0b a0 vvdd vvdd sg13_lv_pmos w=1.2u l=0.13u  $ two nand3 inputs, settles before en
xna0 a0b a0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa1 a1b a1 vvdd vvdd sg13_lv_pmos w=1.2u l=0.13u  $ two nand3 inputs, settles before en
xna1 a1b a1 vss vss sg13_lv_nmos w=0.6u l=0.13u

* p0 = en a1b a0b, p1 = en a1b a0, p2 = en a1 a0b, p3 = en a1 a0
xpen0 n0 en vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u  $ the rise of n is not timed
xphi0 n0 a1b vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xplo0 n0 a0b vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xnen0 n0 en n0_mid1 vss sg13_lv_nmos w=2u l=0.13u  $ 3-high stack, rise of p is the critical edge
xnhi0 n0_mid1 a1b n0_mid2 vss sg13_lv_nmos w=2u l=0.13u
xnlo0 n0_mid2 a0b vss vss sg13_lv_nmos w=2u l=0.13u

xpen1 n1 en vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xphi1 n1 a1b vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xplo1 n1 a0 vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xnen1 n1 en n1_mid1 vss sg13_lv_nmos w=2u l=0.13u
xnhi1 n1_mid1 a1b n1_mid2 vss sg13_lv_nmos w=2u l=0.13u
xnlo1 n1_mid2 a0 vss vss sg13_lv_nmos w=2u l=0.13u

xpen2 n2 en vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xphi2 n2 a1 vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xplo2 n2 a0b vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xnen2 n2 en n2_mid1 vss sg13_lv_nmos w=2u l=0.13u
xnhi2 n2_mid1 a1 n2_mid2 vss sg13_lv_nmos w=2u l=0.13u
xnlo2 n2_mid2 a0b vss vss sg13_lv_nmos w=2u l=0.13u

xpen3 n3 en vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xphi3 n3 a1 vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xplo3 n3 a0 vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u
xnen3 n3 en n3_mid1 vss sg13_lv_nmos w=2u l=0.13u
xnhi3 n3_mid1 a1 n3_mid2 vss sg13_lv_nmos w=2u l=0.13u
xnlo3 n3_mid2 a0 vss vss sg13_lv_nmos w=2u l=0.13u

* output buffers for 16 nand3 inputs and 160 um of line
xpo0 p0 n0 vvdd vvdd sg13_lv_pmos w=6u l=0.13u  $ 16 nand3 inputs and 160 um of line
xno0 p0 n0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo1 p1 n1 vvdd vvdd sg13_lv_pmos w=6u l=0.13u  $ 16 nand3 inputs and 160 um of line
xno1 p1 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo2 p2 n2 vvdd vvdd sg13_lv_pmos w=6u l=0.13u  $ 16 nand3 inputs and 160 um of line
xno2 p2 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo3 p3 n3 vvdd vvdd sg13_lv_pmos w=6u l=0.13u  $ 16 nand3 inputs and 160 um of line
xno3 p3 n3 vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends

.subckt wordline_driver pa pb pc clamp wl vvdd vss

* row select
xpa sel_n pa vvdd vvdd sg13_lv_pmos w=0.5u l=0.13u  $ the rise of sel_n is not timed
xpb sel_n pb vvdd vvdd sg13_lv_pmos w=0.5u l=0.13u
xpc sel_n pc vvdd vvdd sg13_lv_pmos w=0.5u l=0.13u
xna sel_n pa mid1 vss sg13_lv_nmos w=1u l=0.13u  $ 3-high stack, sets the predecoder load
xnb mid1 pb mid2 vss sg13_lv_nmos w=1u l=0.13u
xnc mid2 pc vss vss sg13_lv_nmos w=1u l=0.13u

* driver for 16 cells of wordline
xpdrv wl sel_n vvdd vvdd sg13_lv_pmos w=5u l=0.13u  $ far-end rise of 16 cells and wire
xndrv wl sel_n vss vss sg13_lv_nmos w=1u l=0.13u  $ fall only ends the access

* sleep clamp, vvdd is discharged in sleep
xclamp wl clamp vss vss sg13_lv_nmos w=0.3u l=0.13u  $ holds against leakage only

.ends

* nand3 inputs of the rows that a bench does not build, with the whole predecoded line
.subckt predecode_load p vvdd vss gates=15 line=32f
xn vss p vss vss sg13_lv_nmos w={gates*1u} l=0.13u     $ one nand3 nmos each
xp vvdd p vvdd vvdd sg13_lv_pmos w={gates*0.5u} l=0.13u  $ one nand3 pmos each
cline p vss {line}  $ estimated wire load, 160 um at 0.2 fF/um
.ends
