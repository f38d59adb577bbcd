# A misspelt bias section
cell sizes_case
devices {
    sink {type nfet_01v8_lvt w 4.0 nf 2 l 1.0}
}
bais {
    ibp 2.5e-6
}
