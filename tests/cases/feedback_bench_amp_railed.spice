* Ideal csa_amp for the feedback bench tests: a gain of 1e6 with one pole at 300 Hz and 10 ohm out, its drive
* clamped hard to the rails
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Gfirst vss first vcsa in 1m
Rfirst first vss 1meg
Cfirst first vss 530.5p
Bdrive drive vss v = min(max(1000*v(first,vss), 0), v(vdd,vss))
Rout drive out 10
Cin in vss 0.5p
.ends csa_amp
