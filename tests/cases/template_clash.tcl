# A device named like one of template_demo.tcl, for the multi-file template tests
cell clash
devices {
    load {type pfet_01v8_lvt w 4.0 nf 8 l 2.0}
}
