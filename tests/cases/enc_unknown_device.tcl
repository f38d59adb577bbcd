# csa spec whose enc section names a sink that is not a device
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
enc {
    # strip node at 18.4 mV/fC, where Cf is 4C and the other 4C is open
    detector_capacitance 5e-12
    feedback_capacitance 200e-15
    open_capacitance 200e-15
    # About 1 mm of met2 at 0.05 fF/um, for the run to the pin and the input
    # net across the feedback array, which makes the strip node 6.05 pF with
    # the wider pair.
    wiring_capacitance 50e-15

    # CR-RC^2 shaping, the rise being the CSA's own pole
    tau 0.88e-6
    rise 0.2e-6

    # the strip-side device first
    input_pair {pair_a pair_b}
    sinks {sink_out sink_left}

    # four closed units of 2 Gohm
    reset_resistance 500e6

    # stage 1 network, stage 2 gain and the OTAs' white input noise. The OTA
    # figure is an estimate for a 6 uA two-stage Miller OTA until the shaper
    # is sized.
    r1 1.76e6
    cz 1e-12
    rz 100e6
    stage2_gain 6.8
    ota_noise 45e-9

    # vcsa filter and the generator ahead of it
    vcsa_resistance 1e9
    vcsa_capacitance 10e-12
    vcsa_noise 14e-9

    # detector leakage and the figure printed beside the budget
    leakage 0
    leakage_comparison 100e-12
}
