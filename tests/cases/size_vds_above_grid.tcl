# A VDS just above the top of the grid
cell size_case
corner tt
targets {
    gain_bandwidth 5e6
    load_capacitance 1.2e-12
    output_swing 0.35
}
devices {
    sink {role sink type nfet_01v8_lvt l 0.5 gm_id 12 id 25e-6 vds 1.201}
}
