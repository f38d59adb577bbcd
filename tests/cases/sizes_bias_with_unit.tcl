# A bias current written the SPICE way
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 2 l 1.0}
}
bias {
    ibp 2.5u
}
