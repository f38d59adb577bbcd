# shaper R and C entries cut off inside the resistors
cell shaper
devices {
    inv_n {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
}
resistors {
    r1 {type res_high_po w 0.35 l 15.11 units 64 r 1.600e+04}
    ra {type res_high_po w 0.35 l 15.11 un
