# CSA spec without its noise budget, so without the rise
cell csa_amp
corner tt
devices {
    pair_a {role input type pfet_01v8_lvt w 4.0 nf 8 l 0.5}
    pair_b {role input type pfet_01v8_lvt w 4.0 nf 8 l 0.5}
}
