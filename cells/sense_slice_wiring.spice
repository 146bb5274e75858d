* drawn wiring on the sense nodes, typed out by scripts/slice_wiring.py from the extraction of
* layout/sense_slice.py with the sizes of cells/sense_slice.spice (digest a7ad3d847ac74b68)
* wiring in fF: inl 4.62, inr 4.46, out 6.58, outb 5.59, net4 2.25
cwire0 out vss 2.542f
cwire1 inl vss 2.100f
cwire2 outb vss 2.097f
cwire3 inr vss 1.558f
cwire4 net4 vss 0.922f
cwire5 out vvdd 0.827f
cwire6 inr vvdd 0.719f
cwire7 outb vvdd 0.698f
cwire8 azb inr 0.695f
cwire9 azb inl 0.674f
cwire10 azb outb 0.646f
cwire11 azb out 0.620f
cwire12 out outb 0.603f
cwire13 inr out 0.559f
cwire14 az out 0.399f
cwire15 az outb 0.372f
cwire16 foot out 0.368f
cwire17 inl net4 0.368f
cwire18 inr outb 0.344f
cwire19 inl out 0.334f
cwire20 foot outb 0.315f
cwire21 amp outb 0.305f
cwire22 amp out 0.304f
cwire23 net4 rbl 0.297f
cwire24 inl vvdd 0.289f
cwire25 amp inl 0.266f
cwire26 az inr 0.218f
cwire27 inl outb 0.201f
cwire28 az inl 0.189f
cwire29 amp inr 0.172f
cwire30 net4 rblen 0.172f
cwire31 net4 vref 0.138f
cwire32 net4 vdd 0.121f
cwire33 inl inr 0.093f
cwire34 ampb inr 0.090f
cwire35 ampb inl 0.063f
cwire36 net4 refenb 0.050f
cwire37 net4 refen 0.049f
cwire38 net4 rblenb 0.039f
cwire39 net4 pchb 0.033f
cwire40 amp net4 0.028f
cwire41 ampb net4 0.023f
cwire42 inl rblen 0.021f
cwire43 net4 vvdd 0.014f
cwire44 out sao 0.013f
cwire45 foot inr 0.013f
cwire46 out twin 0.013f
cwire47 inl pchb 0.012f
cwire48 inl vdd 0.011f
cwire49 ampb outb 0.011f
