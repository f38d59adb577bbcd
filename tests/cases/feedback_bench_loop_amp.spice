* Ideal csa_amp for the loop-gain bench test: 0.875 mS into 10 Mohm and 100 fF behind an inner pole at 35 MHz
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Gfirst vss first vcsa in 1m
Rfirst first vss 1k
Cfirst first vss 4.547p
Gout vss out first vss 0.875m
Rout out vss 10meg
Cout out vss 100f
Cin in vss 0.5p
.ends csa_amp
