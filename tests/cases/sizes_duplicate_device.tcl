# One device given twice
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 2 l 1.0}
    sink {type nfet_01v8_lvt w 4.0 nf 4 l 1.0}
}
