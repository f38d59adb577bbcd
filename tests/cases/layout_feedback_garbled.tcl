# csa_feedback sizes with the filter entry left open
cell csa_feedback
devices {
    logic_n       {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    logic_p       {type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    filter        {type nfet_01v8_lvt w 1.2 nf 1 l 20.0
}
capacitors {
    unit {type cap_mim_m3_1 c 5.0e-14 w 4.84 l 4.84}
}
