# Length exactly at the minimum
cell sizes_case
devices {
    pair_a {type pfet_01v8_lvt w 4.0 nf 8 l 0.35}
}
