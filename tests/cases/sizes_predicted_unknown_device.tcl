# A predicted point for a device that is not in devices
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
    sink   {id 2.500e-05 gm_id 12.25 vgs 0.5736 vds 0.199 vdsat 0.1343 gm 3.063e-04 gds 8.247e-06 cgg 8.907e-13 ft 5.474e+07}
    tail   {id 4.0e-05 gm_id 9.9 vgs 0.6 vds 0.26 vdsat 0.16 gm 4.0e-04 gds 2.0e-05 cgg 1.1e-12 ft 5.6e+07}
}
