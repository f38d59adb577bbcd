# No fingers
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 0 l 1.0}
}
