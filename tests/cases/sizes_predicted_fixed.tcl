# A sized sink and a switch drawn as given
cell sizes_case
devices {
    sink   {type nfet_01v8_lvt w 4.0 nf 10 l 4.0}
    switch {type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
}
predicted {
    corner tt
    fixed  {switch}
    sink   {id 2.500e-05 gm_id 12.25 vgs 0.5736 vds 0.199 vdsat 0.1343 gm 3.063e-04 gds 8.247e-06 cgg 8.907e-13 ft 5.474e+07}
}
