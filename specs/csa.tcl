# csa_amp: folded cascode with a PMOS input pair and degenerated NMOS sinks, at the tt operating point with
# vcsa at the low end of its window
cell csa_amp
corner tt
targets {
    gain_bandwidth 5e6
    load_capacitance 1.2e-12
    output_swing 0.35
}
bias {
    # references and bench bias, read by the benches' templates. The sinks run about 0.3 uA under the
    # diode-connected replica that sets vbn, so the replica carries 37.3 uA for the sinks' 37 uA.
    vcsa_low 0.40
    vcsa_high 0.50
    vref_out 0.65
    itail 68e-6
    isink 37.3e-6
    ibranch 3.0e-6
    # vbnc puts the folding nodes at this multiple of the sinks' degeneration drop
    fold_ratio 1.75
}
devices {
    # input pair and tail, n-well on vdd. The pair is the input pair sweep's pick at ff_hot, 176 fingers
    # at 34 uA per side.
    tail     {role tail type pfet_01v8_lvt l 4.0 id_w 4.25e-8 id 68e-6 vds 0.35}
    pair_a   {role input type pfet_01v8_lvt l 0.5 id_w 4.830e-8 id 34e-6 vds 0.40 nf_multiple 8}
    pair_b   {role input type pfet_01v8_lvt l 0.5 id_w 4.830e-8 id 34e-6 vds 0.40 nf_multiple 8 match pair_a}

    # sinks over 0.235 V of degeneration, and cascodes
    sink_out {role sink type nfet_01v8_lvt l 2.0 id_w 5.781e-7 id 37e-6 vds 0.21}
    sink_mir {role sink type nfet_01v8_lvt l 2.0 id_w 5.781e-7 id 37e-6 vds 0.21 match sink_out}
    casc_out {role cascode type nfet_01v8_lvt l 2.0 id_w 1.875e-7 id 3.0e-6 vds 0.24}
    casc_mir {role cascode type nfet_01v8_lvt l 2.0 id_w 1.875e-7 id 3.0e-6 vds 0.32 match casc_out}

    # mirror load
    load_out {role load type pfet_01v8_lvt l 4.0 id_w 2.344e-8 id 3.0e-6 vds 0.55}
    load_mir {role load type pfet_01v8_lvt l 4.0 id_w 2.344e-8 id 3.0e-6 vds 0.47 match load_out}
}
resistors {
    # 0.235 V at the sinks' 37 uA
    deg_out  {role degeneration type res_high_po w 0.35 r 6.35e3 units 1 of sink_out}
    deg_mir  {role degeneration type res_high_po w 0.35 r 6.35e3 units 1 of sink_mir match deg_out}
}
enc {
    # strip node at 18.4 mV/fC, where Cf is 4C and the other 4C is open, and about 1 mm of met2 at
    # 0.05 fF/um for the run to the pin and across the feedback array
    detector_capacitance 5e-12
    feedback_capacitance 200e-15
    open_capacitance 200e-15
    wiring_capacitance 50e-15

    # CR-RC^2 shaping. The rise is the CSA's own pole with the shaper's Cz on its output, 0.42 us in the
    # chain bench on the extracted cells at tt (t50 over ln 2).
    tau 0.88e-6
    rise 0.42e-6

    # the strip-side device first
    input_pair {pair_a pair_b}

    # one Krummenacher reset unit in every setting, and the budget's line for the series switches
    reset_tail 200e-12
    switch_enc 24

    # vcsa filter and the generator ahead of it
    vcsa_resistance 1e9
    vcsa_capacitance 10e-12
    vcsa_noise 14e-9

    # detector leakage and the figure printed beside the budget
    leakage 0
    leakage_comparison 100e-12
}
