# csa_amp with predictions for every device but vbnc_diode
cell csa_amp
devices {
    tail       {type pfet_01v8_lvt w 4.0 nf 34 l 2.0}
    pair_a     {type pfet_01v8_lvt w 4.0 nf 48 l 1.0}
    pair_b     {type pfet_01v8_lvt w 4.0 nf 48 l 1.0}
    sink_out   {type nfet_01v8_lvt w 4.0 nf 10 l 4.0}
    sink_mir   {type nfet_01v8_lvt w 4.0 nf 10 l 4.0}
    casc_out   {type nfet_01v8_lvt w 4.0 nf 4 l 2.0}
    casc_mir   {type nfet_01v8_lvt w 4.0 nf 4 l 2.0}
    load_out   {type pfet_01v8_lvt w 4.0 nf 28 l 4.0}
    load_mir   {type pfet_01v8_lvt w 4.0 nf 28 l 4.0}
    diode_p    {type pfet_01v8_lvt w 4.0 nf 2 l 2.0}
    diode_n    {type nfet_01v8_lvt w 4.0 nf 1 l 4.0}
    vbnc_src   {type pfet_01v8_lvt w 4.0 nf 2 l 2.0}
    vbnc_diode {type nfet_01v8_lvt w 4.0 nf 1 l 18.5}
}
bias {
    ibp 2.5e-6
    ibn 2.6e-6
    vtail 0.252
}
predicted {
    corner     tt
    tail       {id 4.010e-05 gm_id 9.918 vgs 0.6011 vds 0.257 vdsat 0.1573 gm 3.977e-04 gds 2.040e-05 cgg 1.121e-12 ft 5.646e+07}
    pair_a     {id 2.000e-05 gm_id 15.63 vgs 0.4479 vds 0.744 vdsat 0.07389 gm 3.125e-04 gds 5.387e-06 cgg 4.998e-13 ft 9.952e+07}
    pair_b     {id 2.010e-05 gm_id 15.62 vgs 0.4483 vds 0.744 vdsat 0.07402 gm 3.139e-04 gds 5.408e-06 cgg 5.002e-13 ft 9.987e+07}
    sink_out   {id 2.500e-05 gm_id 12.25 vgs 0.5736 vds 0.199 vdsat 0.1343 gm 3.063e-04 gds 8.247e-06 cgg 8.907e-13 ft 5.474e+07}
    sink_mir   {id 2.500e-05 gm_id 12.25 vgs 0.5736 vds 0.199 vdsat 0.1343 gm 3.063e-04 gds 8.247e-06 cgg 8.907e-13 ft 5.474e+07}
    casc_out   {id 4.950e-06 gm_id 19.12 vgs 0.4987 vds 0.296 vdsat 0.07476 gm 9.464e-05 gds 9.156e-07 cgg 1.560e-13 ft 9.653e+07}
    casc_mir   {id 4.900e-06 gm_id 19.11 vgs 0.4963 vds 0.497 vdsat 0.07364 gm 9.365e-05 gds 7.788e-07 cgg 1.546e-13 ft 9.644e+07}
    load_out   {id 4.950e-06 gm_id 14.1 vgs 0.5039 vds 0.705 vdsat 0.09366 gm 6.981e-05 gds 2.402e-07 cgg 1.349e-12 ft 8.234e+06}
    load_mir   {id 4.900e-06 gm_id 14.14 vgs 0.5039 vds 0.504 vdsat 0.09367 gm 6.930e-05 gds 2.856e-07 cgg 1.350e-12 ft 8.171e+06}
    diode_p    {id 2.500e-06 gm_id 10.07 vgs 0.601 vds 0.6 vdsat 0.1573 gm 2.517e-05 gds 1.953e-07 cgg 6.574e-14 ft 6.092e+07}
    diode_n    {id 2.600e-06 gm_id 12.29 vgs 0.5735 vds 0.574 vdsat 0.1342 gm 3.196e-05 gds 1.951e-07 cgg 8.309e-14 ft 6.121e+07}
    vbnc_src   {id 2.470e-06 gm_id 10.08 vgs 0.601 vds 0.466 vdsat 0.1573 gm 2.489e-05 gds 2.680e-07 cgg 6.577e-14 ft 6.024e+07}
}
