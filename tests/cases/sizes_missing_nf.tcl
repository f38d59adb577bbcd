# A device without nf
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 l 1.0}
}
