* drawn wiring on the sense nodes, typed out by scripts/slice_wiring.py from the extraction of
* layout/sense_slice.py with the sizes of cells/sense_slice.spice (digest 135e53c536667694)
* wiring in fF: inl 3.54, inr 3.51, out 6.20, outb 5.01, net4 4.52
cwire0 net4 vss 1.960f
cwire1 az out 1.339f
cwire2 azb outb 1.252f
cwire3 inl vss 1.162f
cwire4 inr vss 1.070f
cwire5 out vvdd 1.016f
cwire6 out vss 0.836f
cwire7 azb out 0.786f
cwire8 outb vss 0.782f
cwire9 inl inr 0.770f
cwire10 outb vvdd 0.719f
cwire11 az outb 0.675f
cwire12 net4 rblen 0.576f
cwire13 out outb 0.530f
cwire14 inr out 0.494f
cwire15 inl net4 0.436f
cwire16 amp out 0.414f
cwire17 inr vvdd 0.406f
cwire18 amp outb 0.331f
cwire19 net4 refen 0.320f
cwire20 amp net4 0.314f
cwire21 azb inl 0.269f
cwire22 inl out 0.265f
cwire23 inl vvdd 0.256f
cwire24 foot out 0.254f
cwire25 foot outb 0.254f
cwire26 net4 out 0.248f
cwire27 inr outb 0.246f
cwire28 azb inr 0.196f
cwire29 inl outb 0.163f
cwire30 net4 vref 0.142f
cwire31 net4 rbl 0.134f
cwire32 az inl 0.112f
cwire33 azb net4 0.112f
cwire34 az inr 0.110f
cwire35 ampb inr 0.094f
cwire36 amp inr 0.092f
cwire37 amp inl 0.086f
cwire38 ampb net4 0.061f
cwire39 net4 outb 0.060f
cwire40 az net4 0.058f
cwire41 net4 vvdd 0.043f
cwire42 net4 vdd 0.032f
cwire43 inr net4 0.027f
cwire44 ampb inl 0.023f
cwire45 ampb out 0.013f
