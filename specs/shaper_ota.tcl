# shaper_ota: two-stage Miller OTA of both shaper stages, NMOS input pair, at the tt operating point with
# its inputs at stage 1's rest level
cell shaper_ota
corner tt
bias {
    # bench levels: stage 1 rests here, and the tail's bias comes from a copy of the tail
    input_level 0.9
    tail_current 5e-6
    output_current 4e-6
}
devices {
    # The input pair takes most of the noise, so it runs in weak inversion at a long enough L for its
    # flicker noise. The mirror load stays near moderate inversion, where its VSG leaves the pair about
    # 0.15 V of VDS with the inputs at 0.9 V.
    input_p  {role input type nfet_01v8_lvt l 1.0 id_w 6.25e-8 id 2.5e-6 vds 0.2}
    input_n  {role input type nfet_01v8_lvt l 1.0 id_w 6.25e-8 id 2.5e-6 vds 0.2 match input_p}
    mirror_a {role load type pfet_01v8_lvt l 2.0 id_w 1.25e-7 id 2.5e-6 vds 0.5}
    mirror_b {role load type pfet_01v8_lvt l 2.0 id_w 1.25e-7 id 2.5e-6 vds 0.5 match mirror_a}
    ota_tail {role tail type nfet_01v8_lvt l 2.0 id_w 2.5e-7 id 5e-6 vds 0.3}

    # output stage at the mirror's and the tail's current densities, so the first stage rests balanced
    drive    {role output type pfet_01v8_lvt l 2.0 id_w 1.25e-7 id 4e-6 vds 0.3}
    sink     {role sink type nfet_01v8_lvt l 2.0 id_w 2.5e-7 id 4e-6 vds 0.9}
}
