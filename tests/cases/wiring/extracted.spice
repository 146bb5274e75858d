* sense_slice, extracted by Magic
.subckt sense_slice rbl vref pch refg rblg az amp iso sao vdd vvdd vss
X0 out inl vvdd vvdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.9u l=0.13u pre_layout=0
Cw0 az out 1.5e-15
Cw1 inl vss 2.0e-15
Cw2 inl inr 0.5e-15
Cw3 vdd vss 9.0e-15
Cw4 net4 rblen 0.004e-15
.ends
