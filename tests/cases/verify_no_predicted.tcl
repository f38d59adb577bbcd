# csa_amp sizes without a predicted section
cell csa_amp
devices {
    tail       {type pfet_01v8_lvt w 4.0 nf 34 l 2.0}
    pair_a     {type pfet_01v8_lvt w 4.0 nf 48 l 1.0}
    pair_b     {type pfet_01v8_lvt w 4.0 nf 48 l 1.0}
    sink_out   {type nfet_01v8_lvt w 4.0 nf 10 l 4.0}
    sink_mir   {type nfet_01v8_lvt w 4.0 nf 10 l 4.0}
    casc_out   {type nfet_01v8_lvt w 4.0 nf 4 l 2.0}
    casc_mir   {type nfet_01v8_lvt w 4.0 nf 4 l 2.0}
    load_out   {type pfet_01v8_lvt w 4.0 nf 28 l 4.0}
    load_mir   {type pfet_01v8_lvt w 4.0 nf 28 l 4.0}
    diode_p    {type pfet_01v8_lvt w 4.0 nf 2 l 2.0}
    diode_n    {type nfet_01v8_lvt w 4.0 nf 1 l 4.0}
    vbnc_src   {type pfet_01v8_lvt w 4.0 nf 2 l 2.0}
    vbnc_diode {type nfet_01v8_lvt w 4.0 nf 1 l 18.5}
}
bias {
    ibp 2.5e-6
    ibn 2.6e-6
    vtail 0.252
}
