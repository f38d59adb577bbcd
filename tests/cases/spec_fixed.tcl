# A switch and a reset device drawn as given, a replica of the reset device, a sized sink and one
# feedback unit, with no targets
cell fixed_case
corner tt
devices {
    switch  {role switch type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    reset   {role reset type pfet_01v8_lvt w 1.2 nf 2 l 4.0}
    replica {role replica type pfet_01v8_lvt of reset scale 4}
    sink    {role sink type nfet_01v8_lvt l 0.5 id_w 2e-6 id 25e-6 vds 0.2}
}
capacitors {
    unit {role feedback type cap_mim_m3_1 c 50e-15}
}
