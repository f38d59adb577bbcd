# A single finger
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 1 l 1.0}
}
