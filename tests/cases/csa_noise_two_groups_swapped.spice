* csa_amp stand-in: the larger resistance in a degeneration chain tapped onto the strip, whose inner nets
* carry parasitic capacitance as extraction leaves it
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss
Eamplifier out vss vss in 1e6
Vdeg_tap deg_mir in 0
Xdeg_mir_0 deg_mir deg_mir_1 vss sky130_fd_pr__res_high_po_0p35 l=700
Xdeg_mir_1 deg_mir_1 deg_mir_2 vss sky130_fd_pr__res_high_po_0p35 l=700
Xdeg_mir_2 deg_mir_2 vss vss sky130_fd_pr__res_high_po_0p35 l=700
Cdeg_1 deg_mir_1 vss 1.5f
Cdeg_2 deg_mir_2 vss 1.5f
.ends csa_amp
