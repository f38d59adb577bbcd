# A device without its predicted point
cell sizes_case
devices {
    pair_a {type pfet_01v8_lvt w 4.0 nf 48 l 1.0}
    sink   {type nfet_01v8_lvt w 4.0 nf 10 l 4.0}
}
bias {
    ibp 2.5e-6
}
predicted {
    corner tt
    pair_a {id 2.000e-05 gm_id 15.63 vgs 0.4479 vds 0.744 vdsat 0.07389 gm 3.125e-04 gds 5.387e-06 cgg 4.998e-13 ft 9.952e+07}
}
