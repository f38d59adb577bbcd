* csa_amp stand-in: an ideal amplifier with one xhigh-po resistor from the strip to ground, tapped through a
* zero-volt source so that the degeneration rule claims it
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Eamplifier out vss vss in 1e6
Vstrip_tap deg_out in 0
Xstrip deg_out vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends csa_amp
