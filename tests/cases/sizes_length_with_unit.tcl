# A length written with its unit
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 2 l 0.5u}
}
