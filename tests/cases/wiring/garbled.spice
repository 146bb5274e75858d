* sense_slice, extracted by Magic
.subckt sense_slice rbl vref pch refg rblg az amp iso sao vdd vvdd vss
Cw0 az out one_fF
.ends
