* csa_amp as the schematic has it, copied by hand for the noise share tests
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss

* input pair and tail
Xtail cs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1600 L=4.0 nf=400
Xpair_a fold_out in cs vdd sky130_fd_pr__pfet_01v8_lvt W=704 L=0.5 nf=176
+ ad='int((176+1)/2)*4.0*0.29' as='int((176+2)/2)*4.0*0.29'
Xpair_b fold_mir vcsa cs vdd sky130_fd_pr__pfet_01v8_lvt W=704 L=0.5 nf=176

* degenerated sinks and cascodes
Xsink_out fold_out vbn deg_out vss sky130_fd_pr__nfet_01v8_lvt W=64 L=2.0 nf=16
Xsink_mir fold_mir vbn deg_mir vss sky130_fd_pr__nfet_01v8_lvt W=64 L=2.0 nf=16
Xdeg_out deg_out vss vss sky130_fd_pr__res_high_po_0p35 L=5.41
Xdeg_mir deg_mir vss vss sky130_fd_pr__res_high_po_0p35 L=5.41
Xcasc_out out vbnc fold_out vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
Xcasc_mir mir vbnc fold_mir vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4

* mirror load
Xload_out out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=128 L=4.0 nf=32
Xload_mir mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=128 L=4.0 nf=32

.ends csa_amp
