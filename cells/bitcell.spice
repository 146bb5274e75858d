* 10T register file cell: the 8T cell with a second read stack for port b

.subckt bitcell wwl rwl rwl_b wbl wblb rbl rbl_b vdd vss

* storage pair
xpq q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u     $ min: weak against the access device at sf cold
xnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u      $ 2x min: margin with wwl on and both bitlines high
xpqb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u    $ min: weak against the access device at sf cold
xnqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u     $ 2x min: margin with wwl on and both bitlines high

* write access
xwq wbl wwl q vss sg13_lv_nmos w=0.3u l=0.13u     $ 2x the pull-up: flips the cell at sf cold
xwqb wblb wwl qb vss sg13_lv_nmos w=0.3u l=0.13u  $ 2x the pull-up: flips the cell at sf cold

* read stack, rbl falls when q = 0
xra rbl rwl stack vss sg13_lv_nmos w=0.6u l=0.13u  $ 430 mV on rbl in 0.5 ns at ss cold
xrb stack qb vss vss sg13_lv_nmos w=0.9u l=0.13u   $ wider than xra, adds no rbl load

* read stack of port b, rbl_b falls when q = 0
xrab rbl_b rwl_b stack_b vss sg13_lv_nmos w=0.6u l=0.13u  $ as xra, so both ports share one timing and margin
xrbb stack_b qb vss vss sg13_lv_nmos w=0.9u l=0.13u       $ as xrb, the two gates add 1.8 um to qb

.ends
