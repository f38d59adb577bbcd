# Two devices for the template tests
cell demo
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 2 l 1.0}
    load {type pfet_01v8_lvt w 4.0 nf 4 l 2.0}
}
bias {
    ibn 2.5e-6
}
