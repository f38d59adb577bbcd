# The shaper's sizes with R1 at 60 units, so that R1 C1, Rc C2 and Rp Cp are equal, for the hand ENC tests
cell shaper
devices {
    inv_n       {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    inv_p       {type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    select_n    {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    select_p    {type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    pass_n      {type nfet_01v8_lvt w 4.0 nf 2 l 0.35}
    pass_p      {type pfet_01v8_lvt w 4.0 nf 2 l 0.35}
    pz_tail     {type pfet_01v8_lvt w 1.2 nf 10 l 8.0}
    pz_tail_1   {type pfet_01v8_lvt w 1.2 nf 10 l 8.0}
    pz_tail_2   {type pfet_01v8_lvt w 1.2 nf 20 l 8.0}
    pz_tail_4   {type pfet_01v8_lvt w 1.2 nf 40 l 8.0}
    pz_pair     {type pfet_01v8_lvt w 1.2 nf 20 l 4.0}
    pz_mirror   {type nfet_01v8_lvt w 1.2 nf 10 l 1.0}
    pz_mirror_1 {type nfet_01v8_lvt w 1.2 nf 10 l 1.0}
    pz_mirror_2 {type nfet_01v8_lvt w 1.2 nf 20 l 1.0}
    pz_mirror_4 {type nfet_01v8_lvt w 1.2 nf 40 l 1.0}
    pz_diode    {type nfet_01v8_lvt w 1.2 nf 20 l 1.0}
    cascode_n   {type nfet_01v8_lvt w 1.2 nf 4 l 1.0}
    return_n    {type nfet_01v8_lvt w 1.2 nf 2 l 4.0}
    return_p    {type pfet_01v8_lvt w 1.2 nf 2 l 4.0}
}
resistors {
    r1  {type res_high_po w 0.35 l 15.11 units 60 r 1.600e+04}
    ra  {type res_high_po w 0.35 l 15.11 units 8 r 1.600e+04}
    rc  {type res_high_po w 0.35 l 15.11 units 24 r 1.600e+04}
    rp  {type res_high_po w 0.35 l 15.11 units 8 r 1.600e+04}
    rz1 {type res_high_po w 0.35 l 15.11 units 1 r 1.600e+04}
    rz2 {type res_high_po w 0.35 l 15.11 units 1 r 1.600e+04}
}
capacitors {
    cz  {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 20}
    c1  {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 4}
    c2  {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 10}
    cp  {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 30}
    cc1 {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 1}
    cc2 {type cap_mim_m3_1 c 2.0e-13 w 9.84 l 9.84 units 3}
}
bias {
    vs1 0.9
    vsh 0.35
    trim_step 8
}
