* Ideal csa_amp for the feedback bench tests: a linear gain of 1e6 with one pole at 300 Hz and 10 ohm out
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Gfirst vss first vcsa in 1m
Rfirst first vss 1meg
Cfirst first vss 530.5p
Edrive drive vss first vss 1000
Rout drive out 10
Cin in vss 0.5p
.ends csa_amp
