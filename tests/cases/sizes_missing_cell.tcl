# No cell name
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 2 l 1.0}
}
