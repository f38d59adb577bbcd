# A folded cascode with every role of the ENC referral, sized at tt
cell enc_folded
corner tt
targets {
    gain_bandwidth 5e6
    load_capacitance 1.2e-12
    output_swing 0.35
}
devices {
    tail     {role tail type pfet_01v8_lvt l 2.0 gm_id 10 id 56e-6 vds 0.25}
    pair_a   {role input type pfet_01v8_lvt l 1.0 gm_id 15.6 id 28e-6 vds 0.5 nf_multiple 4}
    pair_b   {role input type pfet_01v8_lvt l 1.0 gm_id 15.6 id 27.8e-6 vds 0.5 nf_multiple 4 match pair_a}
    sink_out {role sink type nfet_01v8_lvt l 4.0 gm_id 10 id 30.5e-6 vds 0.2}
    sink_mir {role sink type nfet_01v8_lvt l 4.0 gm_id 10 id 30.5e-6 vds 0.2 match sink_out}
    casc_out {role cascode type nfet_01v8_lvt l 1.0 gm_id 18 id 2.5e-6 vds 0.3}
    casc_mir {role cascode type nfet_01v8_lvt l 1.0 gm_id 18 id 2.5e-6 vds 0.3 match casc_out}
    load_out {role load type pfet_01v8_lvt l 4.0 gm_id 12 id 2.5e-6 vds 0.5}
    load_mir {role load type pfet_01v8_lvt l 4.0 gm_id 12 id 2.5e-6 vds 0.5 match load_out}
    bias_n   {role bias type nfet_01v8_lvt l 4.0 gm_id 12 id 2.5e-6 vds 0.6}
}
resistors {
    deg_out  {role degeneration type res_high_po w 0.35 r 6.56e3 units 1 of sink_out}
    deg_mir  {role degeneration type res_high_po w 0.35 r 6.56e3 units 1 of sink_mir match deg_out}
    deg_bias {role degeneration type res_high_po w 0.35 r 20e3 units 2 of bias_n}
}
enc {
    detector_capacitance 5e-12
    feedback_capacitance 200e-15
    open_capacitance 200e-15
    wiring_capacitance 50e-15
    tau 0.88e-6
    rise 0.2e-6
    input_pair {pair_a pair_b}
    reset_tail 200e-12
    switch_enc 24
    vcsa_resistance 1e9
    vcsa_capacitance 10e-12
    vcsa_noise 14e-9
    leakage 0
    leakage_comparison 100e-12
}
