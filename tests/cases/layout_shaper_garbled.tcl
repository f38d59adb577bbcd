# shaper sizes with the r1 entry left open
cell shaper
devices {
    inv_n       {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    inv_p       {type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
}
resistors {
    r1  {type res_high_po w 0.35 l 15.11 units 64 r 1.600e+04
}
capacitors {
    cz  {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 20}
}
