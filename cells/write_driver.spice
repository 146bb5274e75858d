* write bitline driver for one column

.subckt write_driver wfire wd wbl wblb vvdd vss

* data complement
xpdb wdb wd vvdd vvdd sg13_lv_pmos w=0.3u l=0.13u  $ min logic
xndb wdb wd vss vss sg13_lv_nmos w=0.15u l=0.13u   $ min logic

* select, low while wfire pulls that side
xpsel_bl sel_bl_n wfire vvdd vvdd sg13_lv_pmos w=0.4u l=0.13u  $ nand2 at half the next gate
xpsel_bl2 sel_bl_n wdb vvdd vvdd sg13_lv_pmos w=0.4u l=0.13u
xnsel_bl sel_bl_n wfire sel_bl_mid vss sg13_lv_nmos w=0.6u l=0.13u  $ stacked, 2x
xnsel_bl2 sel_bl_mid wdb vss vss sg13_lv_nmos w=0.6u l=0.13u
xpsel_blb sel_blb_n wfire vvdd vvdd sg13_lv_pmos w=0.4u l=0.13u  $ nand2 at half the next gate
xpsel_blb2 sel_blb_n wd vvdd vvdd sg13_lv_pmos w=0.4u l=0.13u
xnsel_blb sel_blb_n wfire sel_blb_mid vss sg13_lv_nmos w=0.6u l=0.13u  $ stacked, 2x
xnsel_blb2 sel_blb_mid wd vss vss sg13_lv_nmos w=0.6u l=0.13u

* gate drive of the bitline stage
xpgo_bl pull_bl sel_bl_n vvdd vvdd sg13_lv_pmos w=1.2u l=0.13u  $ fanout 3 into the bitline stage
xngo_bl pull_bl sel_bl_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xpgo_blb pull_blb sel_blb_n vvdd vvdd sg13_lv_pmos w=1.2u l=0.13u  $ fanout 3 into the bitline stage
xngo_blb pull_blb sel_blb_n vss vss sg13_lv_nmos w=0.6u l=0.13u

* bitline stage, the pull-up holds the idle side high
xndrv_bl wbl pull_bl vss vss sg13_lv_nmos w=2u l=0.13u       $ 2.5x the first cut, 50 fF of wbl at sf cold
xpdrv_bl wbl pull_bl vvdd vvdd sg13_lv_pmos w=1u l=0.13u     $ keeps the idle side near vvdd against cell pull-down
xndrv_blb wblb pull_blb vss vss sg13_lv_nmos w=2u l=0.13u    $ 2.5x the first cut, 50 fF of wblb at sf cold
xpdrv_blb wblb pull_blb vvdd vvdd sg13_lv_pmos w=1u l=0.13u  $ keeps the idle side near vvdd against cell pull-down

.ends
