# The shaper OTA's sizes as sizes/shaper_ota.tcl has them, copied for the hand ENC tests
cell shaper_ota
devices {
    input_p  {type nfet_01v8_lvt w 4.0 nf 8 l 1.0}
    input_n  {type nfet_01v8_lvt w 4.0 nf 8 l 1.0}
    mirror_a {type pfet_01v8_lvt w 4.0 nf 4 l 2.0}
    mirror_b {type pfet_01v8_lvt w 4.0 nf 4 l 2.0}
    ota_tail {type nfet_01v8_lvt w 4.0 nf 4 l 2.0}
    drive    {type pfet_01v8_lvt w 4.0 nf 8 l 2.0}
    sink     {type nfet_01v8_lvt w 4.0 nf 4 l 2.0}
}
bias {
    input_level 0.9
    tail_current 4e-6
    output_current 4e-6
}
predicted {
    corner   tt
    input_p  {id 2.000e-06 gm_id 24.59 vgs 0.4191 vds 0.2 vdsat 0.04587 gm 4.918e-05 gds 9.658e-07 cgg 1.310e-13 ft 5.974e+07}
    input_n  {id 2.000e-06 gm_id 24.59 vgs 0.4191 vds 0.2 vdsat 0.04587 gm 4.918e-05 gds 9.658e-07 cgg 1.310e-13 ft 5.974e+07}
    mirror_a {id 2.000e-06 gm_id 13.08 vgs 0.5222 vds 0.5 vdsat 0.1088 gm 2.617e-05 gds 2.214e-07 cgg 1.041e-13 ft 3.999e+07}
    mirror_b {id 2.000e-06 gm_id 13.08 vgs 0.5222 vds 0.5 vdsat 0.1088 gm 2.617e-05 gds 2.214e-07 cgg 1.041e-13 ft 3.999e+07}
    ota_tail {id 4.000e-06 gm_id 19.94 vgs 0.4877 vds 0.3 vdsat 0.06967 gm 7.976e-05 gds 7.692e-07 cgg 1.540e-13 ft 8.245e+07}
    drive    {id 4.000e-06 gm_id 13 vgs 0.5245 vds 0.3 vdsat 0.1101 gm 5.199e-05 gds 9.781e-07 cgg 2.100e-13 ft 3.939e+07}
    sink     {id 4.000e-06 gm_id 19.76 vgs 0.4826 vds 0.9 vdsat 0.06746 gm 7.905e-05 gds 6.218e-07 cgg 1.519e-13 ft 8.280e+07}
}
