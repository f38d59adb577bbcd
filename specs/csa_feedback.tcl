# csa_feedback: switched feedback capacitors, Krummenacher reset, fast start and gain decoder
cell csa_feedback
corner tt
bias {
    # the reset's tail, from a bench replica until the bias cell exists
    reset_tail 200e-12
}
devices {
    # decoder, switch drivers and the fast edge's delay
    logic_n       {role logic type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    logic_p       {role logic type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    delay_n       {role delay type nfet_01v8_lvt w 1.2 nf 1 l 2.0}
    delay_p       {role delay type pfet_01v8_lvt w 1.2 nf 1 l 2.0}

    # transmission gates and the fast-start switch
    switch_n      {role switch type nfet_01v8_lvt w 1.2 nf 1 l 0.35}
    switch_p      {role switch type pfet_01v8_lvt w 1.2 nf 1 l 0.35}
    fast_switch   {role switch type nfet_01v8_lvt w 2.0 nf 2 l 0.35}

    # parking switches of the open capacitors, wide because their noise reaches the strip through the
    # open capacitance, and at ss and -40 C a single finger at vref_out barely conducts
    park_n        {role switch type nfet_01v8_lvt w 1.2 nf 4 l 0.35}
    park_p        {role switch type pfet_01v8_lvt w 1.2 nf 4 l 0.35}

    # reset at 200 pA of tail. The tables hold 4 um fingers only, and a 4 um device at 100 pA sits
    # too close to its own leakage at ff and 85 C, so these narrow devices keep the drawn sizes.
    reset_tail    {role reset type pfet_01v8_lvt w 1.2 nf 1 l 8.0}
    reset_pair    {role reset type pfet_01v8_lvt w 1.2 nf 1 l 4.0}
    reset_diode   {role reset type nfet_01v8_lvt w 1.2 nf 1 l 1.0}
    filter        {role reset type nfet_01v8_lvt w 1.2 nf 1 l 20.0}

    # precharge replica at the reset's own current density
    replica_tail  {role replica type pfet_01v8_lvt of reset_tail scale 16}
    replica_pair  {role replica type pfet_01v8_lvt of reset_pair scale 32}
    replica_diode {role replica type nfet_01v8_lvt of reset_diode scale 32}
}
capacitors {
    # feedback unit C; the filter takes two more
    unit {role feedback type cap_mim_m3_1 c 50e-15}
}
