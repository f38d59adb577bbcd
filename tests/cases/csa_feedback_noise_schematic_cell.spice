* csa_feedback as the schematic has it, copied for the noise share tests
* csa_feedback: switched feedback capacitors, Krummenacher reset with its leakage mirror, fast start
* and the gain decoder. A MIM's top plate is its first terminal. PMOS bodies are vdd, NMOS bodies vss.
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss

* gain decoder: e2, e3 and e4 close capacitors 2 to 4; pz1, pz2 and pz4 add pole-zero replica units
Xnand_e2_na e2 g1 nand_e2_x vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_e2_nb nand_e2_x g0 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_e2_pa e2 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_e2_pb e2 g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_e3_n e3 g1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_e3_p e3 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_e4_na e4 g1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_e4_nb e4 g0 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_e4_pa nor_e4_x g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_e4_pb e4 g0 nor_e4_x vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz1_n pz1 e4 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz1_p pz1 e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz2_n pz2 e3 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz2_p pz2 e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz4_n pz4 e2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz4_p pz4 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1

* fast and its delayed release, so the series switches close only after the fast-start switch is open
Xinv_fast_n fastb fast vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_fast_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_late1_n late_b fastb vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=2.0 nf=1
Xinv_late1_p late_b fastb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=2.0 nf=1
Xinv_late2_n release late_b vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=2.0 nf=1
Xinv_late2_p release late_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=2.0 nf=1

* series switch enables
Xnand_s2_na s2b e2 nand_s2_x vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s2_nb nand_s2_x release vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s2_pa s2b e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s2_pb s2b release vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_s2_n s2 s2b vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_s2_p s2 s2b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s3_na s3b e3 nand_s3_x vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s3_nb nand_s3_x release vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s3_pa s3b e3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s3_pb s3b release vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_s3_n s3 s3b vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_s3_p s3 s3b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s4_na s4b e4 nand_s4_x vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s4_nb nand_s4_x release vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s4_pa s4b e4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnand_s4_pb s4b release vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_s4_n s4 s4b vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_s4_p s4 s4b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1

* fast-start switch through two inverters
Xinv_drive1_n drive_b fast vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_drive1_p drive_b fast vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_drive2_n drive drive_b vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_drive2_p drive drive_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xfast_switch out drive in vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=2

* feedback capacitor 1 (1 unit), parked on vref_out while open
Xseries1_n plate1 release out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xseries1_p plate1 late_b out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark1_n plate1 late_b vref_out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark1_p plate1 release vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xcf1_1 plate1 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84

* feedback capacitor 2 (1 unit), parked on vref_out while open
Xseries2_n plate2 s2 out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xseries2_p plate2 s2b out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark2_n plate2 s2b vref_out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark2_p plate2 s2 vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xcf2_1 plate2 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84

* feedback capacitor 3 (2 units), parked on vref_out while open
Xseries3_n plate3 s3 out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xseries3_p plate3 s3b out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark3_n plate3 s3b vref_out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark3_p plate3 s3 vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xcf3_1 plate3 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
Xcf3_2 plate3 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84

* feedback capacitor 4 (4 units), parked on vref_out while open
Xseries4_n plate4 s4 out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xseries4_p plate4 s4b out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark4_n plate4 s4b vref_out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpark4_p plate4 s4 vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xcf4_1 plate4 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
Xcf4_2 plate4 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
Xcf4_3 plate4 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
Xcf4_4 plate4 in sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84

* reset pair: sense follows out, or vref_out while fast is high
Xsense_out_n sense fastb out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xsense_out_p sense fast out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xsense_ref_n sense fast vref_out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xsense_ref_p sense fastb vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xreset_tail reset_source vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=8.0 nf=1
Xpair_sense diode sense reset_source vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=4.0 nf=1
Xpair_ref in vref_out reset_source vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=4.0 nf=1

* leakage mirror and its filter
Xdiode diode diode vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1.0 nf=1
Xmirror in mirror_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1.0 nf=1
Xfilter mirror_gate filter_bias diode vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=20.0 nf=1
Xfilter_tail filter_bias vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=8.0 nf=1
Xfilter_upper filter_bias filter_bias filter_mid vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1.0 nf=1
Xfilter_lower filter_mid filter_mid vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=1.0 nf=1
Xcfilt_1 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84
Xcfilt_2 mirror_gate vss sky130_fd_pr__cap_mim_m3_1 W=4.84 L=4.84

* replica that precharges the filter while fast is high
Xreplica_tail replica_source vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=19.2 L=8.0 nf=16
Xreplica_pair replica vref_out replica_source vdd sky130_fd_pr__pfet_01v8_lvt W=38.4 L=4.0 nf=32
Xreplica_diode replica replica vss vss sky130_fd_pr__nfet_01v8_lvt W=38.4 L=1.0 nf=32
Xprecharge mirror_gate fast replica vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xbypass mirror_gate fast diode vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1

* lift at the rising edge of fast, so the replica settles onto the diode voltage from above
Xnor_lift_na lift fastb vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_lift_nb lift late_b vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_lift_pa nor_lift_x fastb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_lift_pb lift late_b nor_lift_x vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xlift vdd lift replica vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1

.ends csa_feedback
