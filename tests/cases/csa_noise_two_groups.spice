* csa_amp stand-in: an ideal amplifier with a degeneration resistor tapped onto the strip through a
* zero-volt source
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Eamplifier out vss vss in 1e6
Vdeg_tap deg_out in 0
Xdeg_out deg_out vss vss sky130_fd_pr__res_high_po_0p35 l=500
.ends csa_amp
