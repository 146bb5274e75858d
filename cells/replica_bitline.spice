* replica bitline of port b, and the amplify and output-latch phases that it times

.subckt replica_bitline rwl pch iso ck re_l amp_chain le_chain amp le vdd vvdd vss

* precharge, as in a sense slice, and held on in sleep
xpchnorna pchb pch vss vss sg13_lv_nmos w=0.3u l=0.13u  $ min logic
xpchnornb pchb iso vss vss sg13_lv_nmos w=0.3u l=0.13u  $ min logic
xpchnorpa pchstack pch vdd vdd sg13_lv_pmos w=1u l=0.13u  $ series pair drives the 1u precharge gate
xpchnorpb pchb iso pchstack vdd sg13_lv_pmos w=1u l=0.13u  $ series pair drives the 1u precharge gate
xpre rbl pchb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as a slice's, so the replica restores with the real bitlines

* replica column
xcolumn rbl rwl vdd vss replica_column

* detector, high once the replica has fallen below its trip point
xdetp fire_raw rbl vvdd vvdd sg13_lv_pmos w=0.3u l=0.13u  $ 1/3 of wn, trips below mid-rail
xdetn fire_raw rbl vss vss sg13_lv_nmos w=0.9u l=0.13u
xdet fire fire_raw vvdd vss sg13g2_buf_1

* fired flag
* It is set by the detector and cleared in the clock-low half once the chain's amplify window has
* closed, so the precharge that resets the detector at the clock fall cannot end the amplify phase.
xclear clear ck amp_chain vvdd vss sg13g2_nor2_1
xfired fired clear fired_b vvdd vss sg13g2_nor2_1
xfired_b fired_b fire fired vvdd vss sg13g2_nor2_1

* amplify at the later of the detector and the chain's tap, and held on between reads like port a's
xidle idle re_l vvdd vss sg13g2_inv_1
xamp amp_raw fired idle amp_chain vvdd vss sg13g2_o21ai_1
xbamp amp amp_raw vvdd vss sg13g2_inv_4

* output latches open only once the detector has fired, so a replica that never fires leaves rd_b as it was
xle le_raw le_chain fired vvdd vss sg13g2_and2_1
xble le le_raw vvdd vss sg13g2_buf_4

.ends
