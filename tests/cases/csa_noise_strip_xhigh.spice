* csa_amp stand-in: an ideal amplifier with one xhigh-po resistor from the strip to ground
.subckt csa_amp in vcsa out ibp ibn vdd vss
Eamplifier out vss vss in 1e6
Xstrip in vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends csa_amp
