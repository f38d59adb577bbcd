# A device of a kit we do not use
cell sizes_case
devices {
    sink {type nokit_nfet w 4.0 nf 2 l 1.0}
}
