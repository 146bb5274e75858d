sg13_lv gm/id tables at vds = vdd/2
.csparam vdd={vdd}
.param vds={vdd/2}
.param dvds=10m
.csparam dvds={dvds}

vg g 0 0

* nmos, w = 1u, four lengths, two drain levels each for gds
vna1 dna1 0 {vds}
vnb1 dnb1 0 {vds+dvds}
xna1 dna1 g 0 0 sg13_lv_nmos w=1u l=0.13u
xnb1 dnb1 g 0 0 sg13_lv_nmos w=1u l=0.13u
vna2 dna2 0 {vds}
vnb2 dnb2 0 {vds+dvds}
xna2 dna2 g 0 0 sg13_lv_nmos w=1u l=0.26u
xnb2 dnb2 g 0 0 sg13_lv_nmos w=1u l=0.26u
vna3 dna3 0 {vds}
vnb3 dnb3 0 {vds+dvds}
xna3 dna3 g 0 0 sg13_lv_nmos w=1u l=0.5u
xnb3 dnb3 g 0 0 sg13_lv_nmos w=1u l=0.5u
vna4 dna4 0 {vds}
vnb4 dnb4 0 {vds+dvds}
xna4 dna4 g 0 0 sg13_lv_nmos w=1u l=1u
xnb4 dnb4 g 0 0 sg13_lv_nmos w=1u l=1u

* pmos, source and well at vdd, gate swept down from vdd in a second run
vdd vdd 0 {vdd}
vpg pg 0 {vdd}
.param vdp={vdd-vds}
vpa1 dpa1 0 {vdp}
vpb1 dpb1 0 {vdp-dvds}
xpa1 dpa1 pg vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb1 dpb1 pg vdd vdd sg13_lv_pmos w=1u l=0.13u
vpa2 dpa2 0 {vdp}
vpb2 dpb2 0 {vdp-dvds}
xpa2 dpa2 pg vdd vdd sg13_lv_pmos w=1u l=0.26u
xpb2 dpb2 pg vdd vdd sg13_lv_pmos w=1u l=0.26u
vpa3 dpa3 0 {vdp}
vpb3 dpb3 0 {vdp-dvds}
xpa3 dpa3 pg vdd vdd sg13_lv_pmos w=1u l=0.5u
xpb3 dpb3 pg vdd vdd sg13_lv_pmos w=1u l=0.5u
vpa4 dpa4 0 {vdp}
vpb4 dpb4 0 {vdp-dvds}
xpa4 dpa4 pg vdd vdd sg13_lv_pmos w=1u l=1u
xpb4 dpb4 pg vdd vdd sg13_lv_pmos w=1u l=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let top = const.vdd
let bottom = const.vdd - 0.05
dc vg 0.05 $&top 5m
dc vpg $&bottom 0 -5m

* nmos table, vgs in V, id/w in A/m
setplot dc1
let vgs = v(g)
let n1id = -i(vna1)
let n2id = -i(vna2)
let n3id = -i(vna3)
let n4id = -i(vna4)
let gmid_l130n = deriv(n1id)/n1id
let gmid_l260n = deriv(n2id)/n2id
let gmid_l500n = deriv(n3id)/n3id
let gmid_l1u = deriv(n4id)/n4id
let idw_l130n = n1id/1e-6
let idw_l260n = n2id/1e-6
let idw_l500n = n3id/1e-6
let idw_l1u = n4id/1e-6
let gmgds_l130n = deriv(n1id)/((-i(vnb1)-n1id)/dvds)
let gmgds_l260n = deriv(n2id)/((-i(vnb2)-n2id)/dvds)
let gmgds_l500n = deriv(n3id)/((-i(vnb3)-n3id)/dvds)
let gmgds_l1u = deriv(n4id)/((-i(vnb4)-n4id)/dvds)
wrdata gmid_nmos.txt vgs gmid_l130n idw_l130n gmgds_l130n gmid_l260n idw_l260n gmgds_l260n gmid_l500n idw_l500n gmgds_l500n gmid_l1u idw_l1u gmgds_l1u

* pmos table, vsg in V
setplot dc2
let vsg = const.vdd - v(pg)
let p1id = i(vpa1)
let p2id = i(vpa2)
let p3id = i(vpa3)
let p4id = i(vpa4)
let gmid_l130n = -deriv(p1id)/p1id
let gmid_l260n = -deriv(p2id)/p2id
let gmid_l500n = -deriv(p3id)/p3id
let gmid_l1u = -deriv(p4id)/p4id
let idw_l130n = p1id/1e-6
let idw_l260n = p2id/1e-6
let idw_l500n = p3id/1e-6
let idw_l1u = p4id/1e-6
let gmgds_l130n = -deriv(p1id)/((i(vpb1)-p1id)/dvds)
let gmgds_l260n = -deriv(p2id)/((i(vpb2)-p2id)/dvds)
let gmgds_l500n = -deriv(p3id)/((i(vpb3)-p3id)/dvds)
let gmgds_l1u = -deriv(p4id)/((i(vpb4)-p4id)/dvds)
wrdata gmid_pmos.txt vsg gmid_l130n idw_l130n gmgds_l130n gmid_l260n idw_l260n gmgds_l260n gmid_l500n idw_l500n gmgds_l500n gmid_l1u idw_l1u gmgds_l1u
let pmos_on = idw_l130n[length(vsg)-1]
echo "pmos_idw_on_ua_um = $&pmos_on"
.endc
.end
