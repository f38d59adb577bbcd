# A standard-threshold device, not one of ours
cell sizes_case
devices {
    sink {type nfet_01v8 w 4.0 nf 2 l 1.0}
}
