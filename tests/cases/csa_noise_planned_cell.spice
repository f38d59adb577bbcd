* csa_amp as planned for the noise redesign, drawn for the noise share tests only
.subckt csa_amp in vcsa out ibp ibn vdd vss

* input pair and tail
Xtail cs ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=136 L=2.0 nf=34
Xpair_a fold_out in cs vdd sky130_fd_pr__pfet_01v8_lvt W=192 L=1.0 nf=48
+ ad='int((48+1)/2)*4.0*0.29' as='int((48+2)/2)*4.0*0.29'
Xpair_b fold_mir vcsa cs vdd sky130_fd_pr__pfet_01v8_lvt W=192 L=1.0 nf=48
Xdummy cs cs cs vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1.0 nf=2

* degenerated sinks
Xsink_out fold_out ibn deg_out vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4.0 nf=10
Xsink_mir fold_mir ibn deg_mir vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4.0 nf=10
Xdeg_out_0 deg_out deg_out_1 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_out_1 deg_out_1 deg_out_2 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_out_2 deg_out_2 vss vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_mir_0 deg_mir deg_mir_1 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_mir_1 deg_mir_1 deg_mir_2 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_mir_2 deg_mir_2 vss vss sky130_fd_pr__res_high_po_0p35 l=20

* cascodes and mirror load
Xcasc_out out vbnc fold_out vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
Xcasc_mir mir vbnc fold_mir vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
Xload_out out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=112 L=4.0 nf=28
Xload_mir mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=112 L=4.0 nf=28

* bias
Xdiode_p ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2.0 nf=2
Xdiode_n ibn ibn deg_diode vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4.0 nf=1
Xdeg_diode_0 deg_diode deg_diode_1 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_1 deg_diode_1 deg_diode_2 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_2 deg_diode_2 deg_diode_3 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_3 deg_diode_3 deg_diode_4 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_4 deg_diode_4 deg_diode_5 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_5 deg_diode_5 deg_diode_6 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_6 deg_diode_6 deg_diode_7 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_7 deg_diode_7 deg_diode_8 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_8 deg_diode_8 deg_diode_9 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_9 deg_diode_9 deg_diode_10 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_10 deg_diode_10 deg_diode_11 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_diode_11 deg_diode_11 vss vss sky130_fd_pr__res_high_po_0p35 l=20
Xvbnc_src vbnc ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2.0 nf=2
Xvbnc_diode vbnc vbnc vbnc_low vss sky130_fd_pr__nfet_01v8_lvt W=4 L=18.5 nf=1
Xvbnc_sink vbnc_low ibn deg_vbnc vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4.0 nf=1
Xdeg_vbnc_0 deg_vbnc deg_vbnc_1 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_1 deg_vbnc_1 deg_vbnc_2 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_2 deg_vbnc_2 deg_vbnc_3 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_3 deg_vbnc_3 deg_vbnc_4 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_4 deg_vbnc_4 deg_vbnc_5 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_5 deg_vbnc_5 deg_vbnc_6 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_6 deg_vbnc_6 deg_vbnc_7 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_7 deg_vbnc_7 deg_vbnc_8 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_8 deg_vbnc_8 deg_vbnc_9 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_9 deg_vbnc_9 deg_vbnc_10 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_10 deg_vbnc_10 deg_vbnc_11 vss sky130_fd_pr__res_high_po_0p35 l=20
Xdeg_vbnc_11 deg_vbnc_11 vss vss sky130_fd_pr__res_high_po_0p35 l=20

.ends csa_amp
