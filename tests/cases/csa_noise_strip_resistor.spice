* csa_amp stand-in: an ideal amplifier with one high-po resistor from the strip to ground
.subckt csa_amp in vcsa out ibp ibn vdd vss
Eamplifier out vss vss in 1e6
Xstrip in vss vss sky130_fd_pr__res_high_po_0p35 l=1000
.ends csa_amp
