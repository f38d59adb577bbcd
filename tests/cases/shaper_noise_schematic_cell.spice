* shaper as the schematic has it, copied for the noise share tests without the diffusion areas
* shaper: CR-RC^2 with the pole-zero replica. A MIM's top plate is its first terminal. PMOS bodies are
* vdd, NMOS bodies vss.
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss
* inverted controls
Xinv_fastb_n fastb fast vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_fastb_p fastb fast vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_trim0b_n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_trim0b_p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_trim1b_n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_trim1b_p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
* replica group enables: a group runs in its settings and in every setting while fast is high, so
* the replica's return mirrors charge from power-down at the largest current
Xnor_pz1_na pz1_off pz1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz1_nb pz1_off fast vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz1_pa nor_pz1_x pz1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz1_pb pz1_off fast nor_pz1_x vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz1_on_n pz1_on pz1_off vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz1_on_p pz1_on pz1_off vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz2_na pz2_off pz2 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz2_nb pz2_off fast vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz2_pa nor_pz2_x pz2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz2_pb pz2_off fast nor_pz2_x vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz2_on_n pz2_on pz2_off vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz2_on_p pz2_on pz2_off vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz4_na pz4_off pz4 vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz4_nb pz4_off fast vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz4_pa nor_pz4_x pz4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xnor_pz4_pb pz4_off fast nor_pz4_x vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz4_on_n pz4_on pz4_off vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xinv_pz4_on_p pz4_on pz4_off vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
* Cz's input plate follows in, or vref_out while fast is high
Xcz_series_n plate fastb in vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xcz_series_p plate fast in vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xcz_park_n plate fast vref_out vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xcz_park_p plate fastb vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xcz_1 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_2 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_3 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_4 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_5 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_6 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_7 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_8 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_9 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_10 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_11 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_12 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_13 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_14 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_15 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_16 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_17 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_18 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_19 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcz_20 sum1 plate sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
* replica's sense input follows in, or vref_out while fast is high
Xsense_in_n sense fastb in vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xsense_in_p sense fast in vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xsense_ref_n sense fast vref_out vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xsense_ref_p sense fastb vref_out vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
* replica tail, 10 units and the switched 10, 20 and 40. Every group stays biased, and an idle group's
* current is steered to ground, because an open switch leaks about as much as a group carries at ff
* and 85 C. The idle steering switch then sees its source below its gate's rail.
Xpz_tail pz_source vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=8.0 nf=10
Xpz_tail_1 pz_group_1 vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=8.0 nf=10
Xpz_steer_1 pz_source pz1_off pz_group_1 vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_dump_1 vss pz1_on pz_group_1 vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_tail_2 pz_group_2 vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=8.0 nf=20
Xpz_steer_2 pz_source pz2_off pz_group_2 vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_dump_2 vss pz2_on pz_group_2 vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_tail_4 pz_group_4 vbk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=8.0 nf=40
Xpz_steer_4 pz_source pz4_off pz_group_4 vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_dump_4 vss pz4_on pz_group_4 vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1
* replica pair, the sense side into a diode as in the reset and the reference side back to stage 1
* through two mirrors, because at ff and 85 C the pair's sources sit below stage 1's level
Xpz_sense pz_diode sense pz_source vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4.0 nf=20
Xpz_diode pz_diode pz_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1.0 nf=20
Xpz_ref return vref_out pz_source vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4.0 nf=20
Xreturn_diode return return vss vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=4.0 nf=2
Xreturn_mirror return_low return vss vss sky130_fd_pr__nfet_01v8_lvt W=2.4 L=4.0 nf=2
Xreturn_cascode return_top vref_out return_low vss sky130_fd_pr__nfet_01v8_lvt W=4.8 L=1.0 nf=4
Xreturn_top return_top return_top vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=4.0 nf=2
Xreturn_out sum1 return_top vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=4.0 nf=2
* replica mirror on the reset's filtered gate, switched with the tail, its drains held near the
* reset mirror's own by a cascode
Xpz_mirror pz_low kgate vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.0 nf=10
Xpz_mirror_1 pz_low kgate pz_sink_1 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.0 nf=10
Xpz_select_1 pz_sink_1 pz1_on vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_mirror_2 pz_low kgate pz_sink_2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1.0 nf=20
Xpz_select_2 pz_sink_2 pz2_on vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_mirror_4 pz_low kgate pz_sink_4 vss sky130_fd_pr__nfet_01v8_lvt W=48 L=1.0 nf=40
Xpz_select_4 pz_sink_4 pz4_on vss vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.35 nf=1
Xpz_cascode sum1 vref_out pz_low vss sky130_fd_pr__nfet_01v8_lvt W=4.8 L=1.0 nf=4
* stage 1
Xota1_input_n ota1_mirror sum1 ota1_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1.0 nf=8
Xota1_input_p comp1 vs1 ota1_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1.0 nf=8
Xota1_mirror_a ota1_mirror ota1_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2.0 nf=4
Xota1_mirror_b comp1 ota1_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2.0 nf=4
Xota1_ota_tail ota1_tail vbo vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
Xota1_drive stage1 comp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2.0 nf=8
Xota1_sink stage1 vbo vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
Xc1_1 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc1_2 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc1_3 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc1_4 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
* r1: 56 units, 8 more with trim0 high and 16 more with trim1 high
Xr1_1 stage1 r1_1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_16 r1_15 r1_trim1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_17 r1_trim1 r1_17 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_24 r1_23 r1_trim0 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_25 r1_trim0 r1_25 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_26 r1_25 r1_26 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_27 r1_26 r1_27 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_28 r1_27 r1_28 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_29 r1_28 r1_29 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_30 r1_29 r1_30 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_31 r1_30 r1_31 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_32 r1_31 r1_32 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_33 r1_32 r1_33 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_34 r1_33 r1_34 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_35 r1_34 r1_35 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_36 r1_35 r1_36 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_37 r1_36 r1_37 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_38 r1_37 r1_38 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_39 r1_38 r1_39 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_40 r1_39 r1_40 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_41 r1_40 r1_41 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_42 r1_41 r1_42 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_43 r1_42 r1_43 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_44 r1_43 r1_44 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_45 r1_44 r1_45 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_46 r1_45 r1_46 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_47 r1_46 r1_47 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_48 r1_47 r1_48 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_49 r1_48 r1_49 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_50 r1_49 r1_50 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_51 r1_50 r1_51 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_52 r1_51 r1_52 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_53 r1_52 r1_53 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_54 r1_53 r1_54 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_55 r1_54 r1_55 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_56 r1_55 r1_56 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_57 r1_56 r1_57 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_58 r1_57 r1_58 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_59 r1_58 r1_59 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_60 r1_59 r1_60 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_61 r1_60 r1_61 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_62 r1_61 r1_62 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_63 r1_62 r1_63 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_64 r1_63 r1_64 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_65 r1_64 r1_65 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_66 r1_65 r1_66 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_67 r1_66 r1_67 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_68 r1_67 r1_68 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_69 r1_68 r1_69 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_70 r1_69 r1_70 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_71 r1_70 r1_71 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_72 r1_71 r1_72 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_73 r1_72 r1_73 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_74 r1_73 r1_74 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_75 r1_74 r1_75 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_76 r1_75 r1_76 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_77 r1_76 r1_77 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_78 r1_77 r1_78 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_79 r1_78 r1_79 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_80 r1_79 sum1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xr1_short1_n stage1 trim1b r1_trim1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xr1_short1_p stage1 trim1 r1_trim1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xr1_short0_n r1_trim1 trim0b r1_trim0 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xr1_short0_p r1_trim1 trim0 r1_trim0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xcc1_1 comp1 zero1 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xrz1_1 zero1 stage1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
* stage 2: an inverting pole, then a passive pole at the same tau, which also filters the OTA's noise
Xota2_input_n ota2_mirror sum2 ota2_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1.0 nf=8
Xota2_input_p comp2 vs2 ota2_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1.0 nf=8
Xota2_mirror_a ota2_mirror ota2_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2.0 nf=4
Xota2_mirror_b comp2 ota2_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2.0 nf=4
Xota2_ota_tail ota2_tail vbo vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
Xota2_drive stage2 comp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2.0 nf=8
Xota2_sink stage2 vbo vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2.0 nf=4
* ra: 7 units, 1 more with trim0 high and 2 more with trim1 high
Xra_1 stage1 ra_1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_2 ra_1 ra_trim1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_3 ra_trim1 ra_trim0 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_4 ra_trim0 ra_4 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_5 ra_4 ra_5 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_6 ra_5 ra_6 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_7 ra_6 ra_7 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_8 ra_7 ra_8 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_9 ra_8 ra_9 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_10 ra_9 sum2 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xra_short1_n stage1 trim1b ra_trim1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xra_short1_p stage1 trim1 ra_trim1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xra_short0_n ra_trim1 trim0b ra_trim0 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xra_short0_p ra_trim1 trim0 ra_trim0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
* rc: 21 units, 3 more with trim0 high and 6 more with trim1 high
Xrc_1 stage2 rc_1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_2 rc_1 rc_2 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_3 rc_2 rc_3 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_4 rc_3 rc_4 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_5 rc_4 rc_5 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_6 rc_5 rc_trim1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_7 rc_trim1 rc_7 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_8 rc_7 rc_8 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_9 rc_8 rc_trim0 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_10 rc_trim0 rc_10 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_11 rc_10 rc_11 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_12 rc_11 rc_12 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_13 rc_12 rc_13 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_14 rc_13 rc_14 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_15 rc_14 rc_15 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_16 rc_15 rc_16 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_17 rc_16 rc_17 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_18 rc_17 rc_18 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_19 rc_18 rc_19 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_20 rc_19 rc_20 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_21 rc_20 rc_21 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_22 rc_21 rc_22 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_23 rc_22 rc_23 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_24 rc_23 rc_24 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_25 rc_24 rc_25 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_26 rc_25 rc_26 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_27 rc_26 rc_27 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_28 rc_27 rc_28 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_29 rc_28 rc_29 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_30 rc_29 sum2 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrc_short1_n stage2 trim1b rc_trim1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xrc_short1_p stage2 trim1 rc_trim1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xrc_short0_n rc_trim1 trim0b rc_trim0 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xrc_short0_p rc_trim1 trim0 rc_trim0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xc2_1 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_2 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_3 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_4 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_5 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_6 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_7 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_8 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_9 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xc2_10 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcc2_1 comp2 zero2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcc2_2 comp2 zero2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcc2_3 comp2 zero2 sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xrz2_1 zero2 stage2 vss sky130_fd_pr__res_high_po_0p35 L=15.11
* rp: 7 units, 1 more with trim0 high and 2 more with trim1 high
Xrp_1 stage2 rp_1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_2 rp_1 rp_trim1 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_3 rp_trim1 rp_trim0 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_4 rp_trim0 rp_4 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_5 rp_4 rp_5 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_6 rp_5 rp_6 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_7 rp_6 rp_7 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_8 rp_7 rp_8 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_9 rp_8 rp_9 vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_10 rp_9 out vss sky130_fd_pr__res_high_po_0p35 L=15.11
Xrp_short1_n stage2 trim1b rp_trim1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xrp_short1_p stage2 trim1 rp_trim1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xrp_short0_n rp_trim1 trim0b rp_trim0 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2
Xrp_short0_p rp_trim1 trim0 rp_trim0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2
Xcp_1 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_2 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_3 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_4 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_5 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_6 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_7 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_8 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_9 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_10 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_11 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_12 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_13 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_14 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_15 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_16 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_17 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_18 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_19 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_20 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_21 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_22 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_23 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_24 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_25 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_26 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_27 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_28 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_29 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
Xcp_30 out vss sky130_fd_pr__cap_mim_m3_1 W=9.84 L=9.84
.ends shaper
