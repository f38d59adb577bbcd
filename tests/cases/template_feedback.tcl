# A switch and a feedback unit for the multi-file template tests
cell feedback
devices {
    switch {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
}
capacitors {
    unit {type cap_mim_m3_1 c 5.0e-14 w 4.84 l 4.84}
}
