# CSA spec whose rise is zero, which the spec reader takes and the peak cannot
cell csa_amp
corner tt
devices {
    pair_a {role input type pfet_01v8_lvt w 4.0 nf 8 l 0.5}
    pair_b {role input type pfet_01v8_lvt w 4.0 nf 8 l 0.5}
}
enc {
    detector_capacitance 5e-12
    feedback_capacitance 200e-15
    open_capacitance 200e-15
    wiring_capacitance 50e-15
    tau 0.88e-6
    rise 0
    input_pair {pair_a pair_b}
    reset_tail 200e-12
    switch_enc 24
    vcsa_resistance 1e9
    vcsa_capacitance 10e-12
    vcsa_noise 14e-9
    leakage 0
    leakage_comparison 100e-12
}
