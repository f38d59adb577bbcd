* Ideal csa_amp for the chain bench tests: a noiseless gain of 1e6 with one pole at 3 kHz and 10 ohm out
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Gfirst vss first vcsa in 1m
Rfirst first vss 1meg noisy=0
Cfirst first vss 53.05p
Edrive drive vss first vss 1000
Rout drive out 10 noisy=0
Cin in vss 0.5p
.ends csa_amp
