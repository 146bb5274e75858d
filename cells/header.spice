.subckt header weak_on main_on discharge vref vdd vvdd vss

* weak header
xweak_p weak_gate weak_on vdd vdd sg13_lv_pmos w=1u l=0.13u      $ fast off
xweak_n weak_gate weak_on vss vss sg13_lv_nmos w=1u l=0.13u      $ fast on
xweak vvdd weak_gate vdd vdd sg13_lv_pmos w=6u l=0.13u           $ 2 mA at ff into 0 V, precharge only

* main header, leading segment
* This segment switches hard and sets the first charging current, because
* the slewed segment conducts only after its gate has fallen by a threshold.
xlead_p lead_gate main_on vdd vdd sg13_lv_pmos w=1u l=0.13u      $ fast off
xlead_n lead_gate main_on vss vss sg13_lv_nmos w=1u l=0.13u      $ fast on
xlead vvdd lead_gate vdd vdd sg13_lv_pmos w=12u l=0.13u              $ with weak, 6 mA at ff into 0 V

* main header, slewed segment
xmain_p main_gate main_on vdd vdd sg13_lv_pmos w=8u l=0.13u      $ off in about 0.3 ns, ahead of the discharge
xmain_n main_pull main_on vss vss sg13_lv_nmos w=1u l=0.13u
xmain_r main_gate main_pull vss rppd w=0.5u l=18u                $ about 10 kOhm, inrush at ff against wake at ss cold
xmain vvdd main_gate vdd vdd sg13_lv_pmos w=430u l=0.13u ng=43       $ 448 um in all, about 3% drop at 5 mA ss cold

* discharge
* The discharge gate also waits for both header gates to be high, so the
* slewed gate cannot overlap the discharge at sleep entry.
xdis_pa dis_n discharge vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdis_pb dis_n main_gate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdis_pc dis_n weak_gate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdis_na dis_n discharge dis_a vss sg13_lv_nmos w=0.6u l=0.13u
xdis_nb dis_a main_gate dis_b vss sg13_lv_nmos w=0.6u l=0.13u    $ trips late on the slewed gate
xdis_nc dis_b weak_gate vss vss sg13_lv_nmos w=0.6u l=0.13u
xdis_gp dis_gate dis_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u        $ slow on
xdis_gn dis_gate dis_n vss vss sg13_lv_nmos w=1u l=0.13u         $ fast off
xdis vvdd dis_gate vss vss sg13_lv_nmos w=4u l=0.13u             $ vvdd under 50 mV within 30 ns at tt

* decoupling
xvvdd_cap vss vvdd vss vss sg13_lv_nmos w=40u l=4u ng=8          $ 2 pF, the most the wake leaves beside the 20 pF periphery
xvref_cap vss vref vss vss sg13_lv_nmos w=450u l=2u ng=90        $ 11 pF at ss cold, at least 10 pF

.ends header
