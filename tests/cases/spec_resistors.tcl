# Two devices with a matched pair of degeneration resistors
cell size_case
corner tt
targets {
    gain_bandwidth 5e6
    load_capacitance 1.2e-12
    output_swing 0.35
}
bias {
    ibp 2.5e-6
}
devices {
    input {role input type pfet_01v8_lvt l 1.0 gm_id 15 id 20e-6 vds 0.7}
    sink  {role sink type nfet_01v8_lvt l 0.5 id_w 2e-6 id 25e-6 vds 0.2}
}
resistors {
    deg_out {role degeneration type res_high_po w 0.35 r 6.56e3 units 2 of sink}
    deg_mir {role degeneration type res_high_po w 0.35 r 6.56e3 units 2 of input match deg_out}
}
