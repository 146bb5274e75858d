.subckt sense_slice rbl vref pch refg rblg az amp iso sao vdd vvdd vss

* rbl precharge
xpre rbl pchb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; 40 fF rbl to vdd in the clock-low phase

* isolation gates on vdd
* In sleep iso forces precharge on and both input gates off. The vvdd inputs
* float then, so each gate stacks iso in series with them to avoid crowbar current.
xisoinvn isob iso vss vss sg13_lv_nmos w=0.3u l=0.13u  ; min logic
xisoinvp isob iso vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x for pmos mobility
xpchnorna pchb pch vss vss sg13_lv_nmos w=0.3u l=0.13u  ; min logic
xpchnornb pchb iso vss vss sg13_lv_nmos w=0.3u l=0.13u  ; min logic
xpchnorpa pchstack pch vdd vdd sg13_lv_pmos w=1u l=0.13u  ; series pair drives the 1u precharge gate
xpchnorpb pchb iso pchstack vdd sg13_lv_pmos w=1u l=0.13u  ; series pair drives the 1u precharge gate
xrblnandpa rblenb rblg vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; min logic
xrblnandpb rblenb isob vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; min logic
xrblnandna rblenb rblg rblstack vss sg13_lv_nmos w=0.45u l=0.13u  ; series pair
xrblnandnb rblstack isob vss vss sg13_lv_nmos w=0.45u l=0.13u  ; series pair
xrblinvn rblen rblenb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; min logic
xrblinvp rblen rblenb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x for pmos mobility
xrefnandpa refenb refg vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; min logic
xrefnandpb refenb isob vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; min logic
xrefnandna refenb refg refstack vss sg13_lv_nmos w=0.45u l=0.13u  ; series pair
xrefnandnb refstack isob vss vss sg13_lv_nmos w=0.45u l=0.13u  ; series pair
xrefinvn refen refenb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; min logic
xrefinvp refen refenb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x for pmos mobility

* input gates, wells on vdd
xrblgn net4 rblen rbl vss sg13_lv_nmos w=1u l=0.13u  ; passes a low rbl
xrblgp net4 rblenb rbl vdd sg13_lv_pmos w=1u l=0.13u  ; net4 with c1 behind it follows rbl before amp at ss cold
xrefgn net4 refen vref vss sg13_lv_nmos w=0.3u l=0.13u  ; min, vref sits near vdd
xrefgp net4 refenb vref vdd sg13_lv_pmos w=0.3u l=0.13u  ; carries vref, net4 swings 130 mV

* coupling capacitors, bottom plate on the driven side
xc1 inl net4 cap_cmim w=3.2u l=3.2u  ; 16.4 fF, about 3x inl with its gates, junctions and drawn wiring
xc2 inr out cap_cmim w=2.82u l=2.82u  ; 12.8 fF, about 3x inr likewise

* latch inverters on a shared footer
xinv1n out inl foot vss sg13_lv_nmos w=0.45u l=0.3u  ; halo shift lowers vt, 5x the current of l=0.13u at ss cold
xinv1p out inl vvdd vvdd sg13_lv_pmos w=0.9u l=0.3u  ; 2x wn, trip near mid-rail
xinv2n outb inr foot vss sg13_lv_nmos w=0.45u l=0.3u  ; matches inv1
xinv2p outb inr vvdd vvdd sg13_lv_pmos w=0.9u l=0.3u  ; matches inv1
xfoot foot vvdd vss vss sg13_lv_nmos w=0.6u l=0.13u  ; stays in triode, bounds the crowbar current

* phase complements
xazinvn azb az vss vss sg13_lv_nmos w=0.6u l=0.13u  ; drives the long switch gates
xazinvp azb az vvdd vvdd sg13_lv_pmos w=1.2u l=0.13u  ; 2x for pmos mobility
xampinvn ampb amp vss vss sg13_lv_nmos w=0.3u l=0.13u  ; min logic
xampinvp ampb amp vvdd vvdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x for pmos mobility

* auto-zero switches
* Each switch has a half-size dummy on its inl or inr side, gated in antiphase,
* which takes up the channel charge released when the switch opens.
xaz1n inl az out vss sg13_lv_nmos w=1u l=0.5u  ; long channel conducts at mid-rail at ss cold, 68 uS as a pair
xaz1p inl azb out vvdd sg13_lv_pmos w=1u l=0.5u  ; equal to n, channel charges cancel
xaz1dn inl azb inl vss sg13_lv_nmos w=0.5u l=0.5u  ; dummy, half of xaz1n
xaz1dp inl az inl vvdd sg13_lv_pmos w=0.5u l=0.5u  ; dummy, half of xaz1p
xaz2n inr az outb vss sg13_lv_nmos w=1u l=0.5u  ; as xaz1n
xaz2p inr azb outb vvdd sg13_lv_pmos w=1u l=0.5u  ; as xaz1p
xaz2dn inr azb inr vss sg13_lv_nmos w=0.5u l=0.5u  ; dummy, half of xaz2n
xaz2dp inr az inr vvdd sg13_lv_pmos w=0.5u l=0.5u  ; dummy, half of xaz2p

* latch switches
xls1n inl amp outb vss sg13_lv_nmos w=0.5u l=0.3u  ; long for the same reason as the auto-zero switches
xls1p inl ampb outb vvdd sg13_lv_pmos w=0.5u l=0.3u  ; as xls1n
xls2n inr amp out vss sg13_lv_nmos w=0.5u l=0.3u  ; as xls1n
xls2p inr ampb out vvdd sg13_lv_pmos w=0.5u l=0.3u  ; as xls1n

* output buffer and its twin on outb
xsaon sao out vss vss sg13_lv_nmos w=0.15u l=0.13u  ; min, light load on out
xsaop sao out vvdd vvdd sg13_lv_pmos w=0.3u l=0.13u  ; 2x for pmos mobility
xtwinn twin outb vss vss sg13_lv_nmos w=0.15u l=0.13u  ; balances the load on outb
xtwinp twin outb vvdd vvdd sg13_lv_pmos w=0.3u l=0.13u  ; balances the load on outb

.ends
