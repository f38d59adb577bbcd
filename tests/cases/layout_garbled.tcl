# csa_amp sizes with unbalanced braces
cell csa_amp
devices {
    tail       {type pfet_01v8_lvt w 4.0 nf 32 l 1.0}
    pair_a     {type pfet_01v8_lvt w 4.0 nf 48 l 0.5}
    pair_b     {type pfet_01v8_lvt w 4.0 nf 48 l 0.5
    sink_out   {type nfet_01v8_lvt w 4.0 nf 20 l 2.0}
    sink_mir   {type nfet_01v8_lvt w 4.0 nf 20 l 2.0}
    casc_out   {type nfet_01v8_lvt w 4.0 nf 4 l 0.5}
    casc_mir   {type nfet_01v8_lvt w 4.0 nf 4 l 0.5}
    load_out   {type pfet_01v8_lvt w 4.0 nf 4 l 2.0}
    load_mir   {type pfet_01v8_lvt w 4.0 nf 4 l 2.0}
    diode_p    {type pfet_01v8_lvt w 4.0 nf 2 l 1.0}
    diode_n    {type nfet_01v8_lvt w 4.0 nf 2 l 2.0}
    vbnc_src   {type pfet_01v8_lvt w 4.0 nf 2 l 1.0}
    vbnc_diode {type nfet_01v8_lvt w 4.0 nf 1 l 4.0}
}
bias {
    ibp 2.5e-6
    ibn 2.5e-6
    vtail 0.25
}
