# Field values, including a width whose product carries binary noise
cell sizes_case
devices {
    pair_a {type pfet_01v8_lvt w 4.0 nf 48 l 0.5}
    narrow {type nfet_01v8_lvt w 0.42 nf 3 l 1}
}
bias {
    ibp 2.5e-6
    vtail 0.25
}
