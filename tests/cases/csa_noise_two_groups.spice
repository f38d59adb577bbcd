* csa_amp stand-in: an ideal amplifier with a degeneration resistor and a bias chain of three units,
* both tapped onto the strip through zero-volt sources
.subckt csa_amp in vcsa out ibp ibn vdd vss
Eamplifier out vss vss in 1e6
Vdeg_tap deg_out in 0
Xdeg_out_0 deg_out vss vss sky130_fd_pr__res_high_po_0p35 l=500
Vdiode_tap deg_diode in 0
Xdeg_diode_0 deg_diode deg_diode_1 vss sky130_fd_pr__res_high_po_0p35 l=700
Xdeg_diode_1 deg_diode_1 deg_diode_2 vss sky130_fd_pr__res_high_po_0p35 l=700
Xdeg_diode_2 deg_diode_2 vss vss sky130_fd_pr__res_high_po_0p35 l=700
.ends csa_amp
