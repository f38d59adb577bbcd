# shaper R and C entries without the passive pole's resistor
cell shaper
devices {
    inv_n {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
}
resistors {
    r1 {type res_high_po w 0.35 l 15.11 units 64 r 1.600e+04}
    ra {type res_high_po w 0.35 l 15.11 units 8 r 1.600e+04}
    rc {type res_high_po w 0.35 l 15.11 units 24 r 1.600e+04}
}
capacitors {
    cz {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 20}
    c1 {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 4}
    c2 {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 10}
    cp {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 30}
}
