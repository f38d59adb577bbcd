* csa_amp stand-in: an ideal amplifier and no noise source of its own
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Eamplifier out vss vss in 1e6
.ends csa_amp
