# shaper: CR-RC^2. Stage 1 is Cz with the pole-zero replica into R1 and C1, stage 2 an inverting pole
# followed by a passive one at the same tau. Both stages use shaper_ota.
cell shaper
corner tt
bias {
    # stage 1 rests at vs1, and stage 2's reference puts the output at vsh
    vs1 0.9
    vsh 0.35
    # each shaping resistor is units - units/trim_step segments with trim0 low, and trim1 adds twice
    # units/trim_step more
    trim_step 8
}
devices {
    # logic, Cz's switches and the trim switches
    inv_n          {role logic type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    inv_p          {role logic type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    select_n       {role switch type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    select_p       {role switch type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    pass_n         {role switch type nfet_01v8_lvt w 4.0 nf 2 l 0.35}
    pass_p         {role switch type pfet_01v8_lvt w 4.0 nf 2 l 0.35}

    # pole-zero replica: Cz/Cf units of the reset's tail and pair (10 units at 9.2 mV/fC, 80 at 73.6).
    # Its mirror units share the reset's filtered mirror gate, behind a cascode that holds their drains
    # near the strip's level. The pair's reference side returns to stage 1 through two small mirrors,
    # which charge from power-down within the fast window at the largest tail current.
    pz_tail        {role pole_zero type pfet_01v8_lvt w 1.2 nf 10 l 8.0}
    pz_tail_1      {role pole_zero type pfet_01v8_lvt of pz_tail scale 1}
    pz_tail_2      {role pole_zero type pfet_01v8_lvt of pz_tail scale 2}
    pz_tail_4      {role pole_zero type pfet_01v8_lvt of pz_tail scale 4}
    pz_pair        {role pole_zero type pfet_01v8_lvt w 1.2 nf 20 l 4.0}
    pz_mirror      {role pole_zero type nfet_01v8_lvt w 1.2 nf 10 l 1.0}
    pz_mirror_1    {role pole_zero type nfet_01v8_lvt of pz_mirror scale 1}
    pz_mirror_2    {role pole_zero type nfet_01v8_lvt of pz_mirror scale 2}
    pz_mirror_4    {role pole_zero type nfet_01v8_lvt of pz_mirror scale 4}
    pz_diode       {role pole_zero type nfet_01v8_lvt of pz_mirror scale 2}
    cascode_n      {role pole_zero type nfet_01v8_lvt w 1.2 nf 4 l 1.0}
    return_n       {role pole_zero type nfet_01v8_lvt w 1.2 nf 2 l 4.0}
    return_p       {role pole_zero type pfet_01v8_lvt w 1.2 nf 2 l 4.0}
}
resistors {
    # one unit for every shaping resistor and both compensation resistors
    r1  {role shaping type res_high_po w 0.35 r 15.0e3 units 64}
    ra  {role shaping type res_high_po w 0.35 r 15.0e3 units 8 match r1}
    rc  {role shaping type res_high_po w 0.35 r 15.0e3 units 24 match r1}
    rp  {role shaping type res_high_po w 0.35 r 15.0e3 units 8 match r1}
    rz1 {role compensation type res_high_po w 0.35 r 15.0e3 units 1 match r1}
    rz2 {role compensation type res_high_po w 0.35 r 15.0e3 units 1 match r1}
}
capacitors {
    # G1 = cz/c1 = 5 and stage 2's gain rc/ra = 3. The three poles r1 c1, rc c2 and rp cp are equal.
    cz  {role shaping type cap_mim_m3_1 c 200e-15 units 20}
    c1  {role shaping type cap_mim_m3_1 c 200e-15 units 4}
    c2  {role shaping type cap_mim_m3_1 c 200e-15 units 10}
    cp  {role shaping type cap_mim_m3_1 c 200e-15 units 30}
    cc1 {role compensation type cap_mim_m3_1 c 200e-15 units 1}
    cc2 {role compensation type cap_mim_m3_1 c 200e-15 units 3}
}
