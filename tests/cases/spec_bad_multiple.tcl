# A finger multiple that is not a whole number
cell size_case
corner tt
targets {
    gain_bandwidth 5e6
    load_capacitance 1.2e-12
    output_swing 0.35
}
devices {
    input {role input type pfet_01v8_lvt l 1.0 gm_id 15 id 20e-6 vds 0.7 nf_multiple 2.5}
}
