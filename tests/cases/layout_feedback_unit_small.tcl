# csa_feedback sizes whose 4 um unit gives about 35 fF, not the 50 fF of c
cell csa_feedback
devices {
    logic_n       {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    logic_p       {type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
}
capacitors {
    unit {type cap_mim_m3_1 c 5.0e-14 w 4.0 l 4.0}
}
