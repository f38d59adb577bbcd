# csa spec without an enc section
cell csa_amp
corner tt
targets {
    gain_bandwidth 5e6
    load_capacitance 1.2e-12
    output_swing 0.35
}
bias {
    ibp 2.5e-6
    ibn 2.6e-6
    vtail 0.252
}
devices {
    # input pair and tail
    tail       {role tail type pfet_01v8_lvt l 2.0 gm_id 9.9 id 40.1e-6 vds 0.257}
    pair_a     {role input type pfet_01v8_lvt l 1.0 gm_id 15.6 id 20.0e-6 vds 0.744 nf_multiple 8}
    pair_b     {role input type pfet_01v8_lvt l 1.0 gm_id 15.6 id 20.1e-6 vds 0.744 nf_multiple 8 match pair_a}

    # folded sinks and cascodes
    sink_out   {role sink type nfet_01v8_lvt l 4.0 gm_id 12.3 id 25.0e-6 vds 0.199}
    sink_mir   {role sink type nfet_01v8_lvt l 4.0 gm_id 12.3 id 25.0e-6 vds 0.199 match sink_out}
    casc_out   {role cascode type nfet_01v8_lvt l 2.0 gm_id 19.2 id 4.95e-6 vds 0.296}
    casc_mir   {role cascode type nfet_01v8_lvt l 2.0 gm_id 19.2 id 4.90e-6 vds 0.497 match casc_out}

    # mirror load
    load_out   {role load type pfet_01v8_lvt l 4.0 gm_id 14.1 id 4.95e-6 vds 0.705}
    load_mir   {role load type pfet_01v8_lvt l 4.0 gm_id 14.15 id 4.90e-6 vds 0.504 match load_out}

    # bias branches, every diode at its own VGS
    diode_p    {role bias type pfet_01v8_lvt l 2.0 gm_id 10.1 id 2.50e-6 vds 0.600}
    diode_n    {role bias type nfet_01v8_lvt l 4.0 gm_id 12.3 id 2.60e-6 vds 0.574}
    vbnc_src   {role bias type pfet_01v8_lvt l 2.0 gm_id 10.1 id 2.47e-6 vds 0.466}
    vbnc_diode {role bias type nfet_01v8_lvt l 18.5 gm_id 6.3 id 2.47e-6 vds 0.734}
}
