* typed by scripts/type_column.py, do not edit

* 64 cells on two read bitlines and one write bitline pair

.subckt column vdd vss wbl wblb rbl rbl_b wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rwlb16 rwlb17 rwlb18 rwlb19 rwlb20 rwlb21 rwlb22 rwlb23 rwlb24 rwlb25 rwlb26 rwlb27 rwlb28 rwlb29 rwlb30 rwlb31 rwlb32 rwlb33 rwlb34 rwlb35 rwlb36 rwlb37 rwlb38 rwlb39 rwlb40 rwlb41 rwlb42 rwlb43 rwlb44 rwlb45 rwlb46 rwlb47 rwlb48 rwlb49 rwlb50 rwlb51 rwlb52 rwlb53 rwlb54 rwlb55 rwlb56 rwlb57 rwlb58 rwlb59 rwlb60 rwlb61 rwlb62 rwlb63

* bitline segments, 160 um of column at a 2.5 um cell pitch
rrbl_0 rbl rbl_0 20  $ estimated wire load
rrbl_1 rbl_0 rbl_1 20  $ estimated wire load
rrbl_2 rbl_1 rbl_2 20  $ estimated wire load
rrbl_3 rbl_2 rbl_3 20  $ estimated wire load
rrbl_b_0 rbl_b rbl_b_0 20  $ estimated wire load
rrbl_b_1 rbl_b_0 rbl_b_1 20  $ estimated wire load
rrbl_b_2 rbl_b_1 rbl_b_2 20  $ estimated wire load
rrbl_b_3 rbl_b_2 rbl_b_3 20  $ estimated wire load
rwbl_0 wbl wbl_0 20  $ estimated wire load
rwbl_1 wbl_0 wbl_1 20  $ estimated wire load
rwbl_2 wbl_1 wbl_2 20  $ estimated wire load
rwbl_3 wbl_2 wbl_3 20  $ estimated wire load
rwblb_0 wblb wblb_0 20  $ estimated wire load
rwblb_1 wblb_0 wblb_1 20  $ estimated wire load
rwblb_2 wblb_1 wblb_2 20  $ estimated wire load
rwblb_3 wblb_2 wblb_3 20  $ estimated wire load

* segment capacitance
* rbl runs beside a grounded shield, so 0.18 fF/um is to ground and only 1 fF in all reaches wbl (about 10 fF without the shield)
* rbl_b has a grounded shield on each side, so only 1 fF reaches wblb, and 0.1 fF reaches rbl, which also stands for the next column's rbl_b
crbl_0 rbl_0 vss 7.2f  $ estimated wire load
crbl_b_0 rbl_b_0 vss 8f  $ estimated wire load
cwbl_0 wbl_0 vss 8f  $ estimated wire load
cwblb_0 wblb_0 vss 8f  $ estimated wire load
ccouple_0 rbl_0 wbl_0 0.25f  $ estimated wire load
ccouple_b_0 rbl_b_0 wblb_0 0.25f  $ estimated wire load
cread_0 rbl_0 rbl_b_0 0.025f  $ estimated wire load
crbl_1 rbl_1 vss 7.2f  $ estimated wire load
crbl_b_1 rbl_b_1 vss 8f  $ estimated wire load
cwbl_1 wbl_1 vss 8f  $ estimated wire load
cwblb_1 wblb_1 vss 8f  $ estimated wire load
ccouple_1 rbl_1 wbl_1 0.25f  $ estimated wire load
ccouple_b_1 rbl_b_1 wblb_1 0.25f  $ estimated wire load
cread_1 rbl_1 rbl_b_1 0.025f  $ estimated wire load
crbl_2 rbl_2 vss 7.2f  $ estimated wire load
crbl_b_2 rbl_b_2 vss 8f  $ estimated wire load
cwbl_2 wbl_2 vss 8f  $ estimated wire load
cwblb_2 wblb_2 vss 8f  $ estimated wire load
ccouple_2 rbl_2 wbl_2 0.25f  $ estimated wire load
ccouple_b_2 rbl_b_2 wblb_2 0.25f  $ estimated wire load
cread_2 rbl_2 rbl_b_2 0.025f  $ estimated wire load
crbl_3 rbl_3 vss 7.2f  $ estimated wire load
crbl_b_3 rbl_b_3 vss 8f  $ estimated wire load
cwbl_3 wbl_3 vss 8f  $ estimated wire load
cwblb_3 wblb_3 vss 8f  $ estimated wire load
ccouple_3 rbl_3 wbl_3 0.25f  $ estimated wire load
ccouple_b_3 rbl_b_3 wblb_3 0.25f  $ estimated wire load
cread_3 rbl_3 rbl_b_3 0.025f  $ estimated wire load

* cells, row 0 at the sense end
xcell0 wwl0 rwl0 rwlb0 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell1 wwl1 rwl1 rwlb1 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell2 wwl2 rwl2 rwlb2 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell3 wwl3 rwl3 rwlb3 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell4 wwl4 rwl4 rwlb4 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell5 wwl5 rwl5 rwlb5 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell6 wwl6 rwl6 rwlb6 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell7 wwl7 rwl7 rwlb7 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell8 wwl8 rwl8 rwlb8 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell9 wwl9 rwl9 rwlb9 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell10 wwl10 rwl10 rwlb10 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell11 wwl11 rwl11 rwlb11 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell12 wwl12 rwl12 rwlb12 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell13 wwl13 rwl13 rwlb13 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell14 wwl14 rwl14 rwlb14 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell15 wwl15 rwl15 rwlb15 wbl_0 wblb_0 rbl_0 rbl_b_0 vdd vss bitcell
xcell16 wwl16 rwl16 rwlb16 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell17 wwl17 rwl17 rwlb17 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell18 wwl18 rwl18 rwlb18 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell19 wwl19 rwl19 rwlb19 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell20 wwl20 rwl20 rwlb20 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell21 wwl21 rwl21 rwlb21 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell22 wwl22 rwl22 rwlb22 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell23 wwl23 rwl23 rwlb23 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell24 wwl24 rwl24 rwlb24 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell25 wwl25 rwl25 rwlb25 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell26 wwl26 rwl26 rwlb26 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell27 wwl27 rwl27 rwlb27 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell28 wwl28 rwl28 rwlb28 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell29 wwl29 rwl29 rwlb29 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell30 wwl30 rwl30 rwlb30 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell31 wwl31 rwl31 rwlb31 wbl_1 wblb_1 rbl_1 rbl_b_1 vdd vss bitcell
xcell32 wwl32 rwl32 rwlb32 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell33 wwl33 rwl33 rwlb33 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell34 wwl34 rwl34 rwlb34 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell35 wwl35 rwl35 rwlb35 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell36 wwl36 rwl36 rwlb36 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell37 wwl37 rwl37 rwlb37 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell38 wwl38 rwl38 rwlb38 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell39 wwl39 rwl39 rwlb39 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell40 wwl40 rwl40 rwlb40 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell41 wwl41 rwl41 rwlb41 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell42 wwl42 rwl42 rwlb42 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell43 wwl43 rwl43 rwlb43 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell44 wwl44 rwl44 rwlb44 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell45 wwl45 rwl45 rwlb45 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell46 wwl46 rwl46 rwlb46 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell47 wwl47 rwl47 rwlb47 wbl_2 wblb_2 rbl_2 rbl_b_2 vdd vss bitcell
xcell48 wwl48 rwl48 rwlb48 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell49 wwl49 rwl49 rwlb49 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell50 wwl50 rwl50 rwlb50 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell51 wwl51 rwl51 rwlb51 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell52 wwl52 rwl52 rwlb52 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell53 wwl53 rwl53 rwlb53 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell54 wwl54 rwl54 rwlb54 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell55 wwl55 rwl55 rwlb55 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell56 wwl56 rwl56 rwlb56 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell57 wwl57 rwl57 rwlb57 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell58 wwl58 rwl58 rwlb58 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell59 wwl59 rwl59 rwlb59 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell60 wwl60 rwl60 rwlb60 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell61 wwl61 rwl61 rwlb61 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell62 wwl62 rwl62 rwlb62 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
xcell63 wwl63 rwl63 rwlb63 wbl_3 wblb_3 rbl_3 rbl_b_3 vdd vss bitcell
.ends

* lumps the 15 other cells of a row on its three wordlines
.subckt row_load wwl rwl rwl_b vdd vss
xwrite_high vdd wwl vdd vss sg13_lv_nmos w=4.5u l=0.13u  $ 15 access devices on the high side
xwrite_low vss wwl vss vss sg13_lv_nmos w=4.5u l=0.13u  $ 15 access devices on the low side
xread vss rwl vss vss sg13_lv_nmos w=9u l=0.13u  $ 15 read access devices, channel inverted
xread_b vss rwl_b vss vss sg13_lv_nmos w=9u l=0.13u  $ 15 read access devices of port b
cwwl wwl vss 13.12f  $ estimated wire load, 16 cells at 4.1 um
crwl rwl vss 13.12f  $ estimated wire load, 16 cells at 4.1 um
crwl_b rwl_b vss 13.12f  $ estimated wire load, 16 cells at 4.1 um
.ends

* replica column: the 2 farthest stacks fire from rwl, the others keep their wordline gate off and leak as cells holding 0
.subckt replica_column rbl rwl vdd vss
rrbl_0 rbl rbl_0 20  $ estimated wire load
rrbl_1 rbl_0 rbl_1 20  $ estimated wire load
rrbl_2 rbl_1 rbl_2 20  $ estimated wire load
rrbl_3 rbl_2 rbl_3 20  $ estimated wire load
crbl_0 rbl_0 vss 8.25f  $ estimated wire load, a column's rbl_b with its coupling
crbl_1 rbl_1 vss 8.25f  $ estimated wire load, a column's rbl_b with its coupling
crbl_2 rbl_2 vss 8.25f  $ estimated wire load, a column's rbl_b with its coupling
crbl_3 rbl_3 vss 8.25f  $ estimated wire load, a column's rbl_b with its coupling
xleak_access0 rbl_0 vss leak_stack0 vss sg13_lv_nmos w=0.6u l=0.13u m=16
xleak_data0 leak_stack0 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u m=16
xleak_access1 rbl_1 vss leak_stack1 vss sg13_lv_nmos w=0.6u l=0.13u m=16
xleak_data1 leak_stack1 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u m=16
xleak_access2 rbl_2 vss leak_stack2 vss sg13_lv_nmos w=0.6u l=0.13u m=16
xleak_data2 leak_stack2 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u m=16
xleak_access3 rbl_3 vss leak_stack3 vss sg13_lv_nmos w=0.6u l=0.13u m=14
xleak_data3 leak_stack3 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u m=14
xfire_access3 rbl_3 rwl fire_stack3 vss sg13_lv_nmos w=0.6u l=0.13u m=2
xfire_data3 fire_stack3 vdd vss vss sg13_lv_nmos w=0.9u l=0.13u m=2
.ends

* count cells with the same data and wordlines, as one instance
.subckt bitcell_lumped wwl rwl rwl_b wbl wblb rbl rbl_b vdd vss count=1
xpq q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={count}
xnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u m={count}
xpqb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={count}
xnqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u m={count}
xwq wbl wwl q vss sg13_lv_nmos w=0.3u l=0.13u m={count}
xwqb wblb wwl qb vss sg13_lv_nmos w=0.3u l=0.13u m={count}
xra rbl rwl stack vss sg13_lv_nmos w=0.6u l=0.13u m={count}
xrb stack qb vss vss sg13_lv_nmos w=0.9u l=0.13u m={count}
xrab rbl_b rwl_b stack_b vss sg13_lv_nmos w=0.6u l=0.13u m={count}
xrbb stack_b qb vss vss sg13_lv_nmos w=0.9u l=0.13u m={count}
.ends
