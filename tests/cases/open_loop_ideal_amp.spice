* Ideal csa_amp for the bench tests: two poles, known input and output capacitance
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss

* gain stages
Gfirst vss first in vcsa 1m
Rfirst first vss 1k
Cfirst first vss 10.61p
Gout out vss first vss 0.35m
Rout out vss 10meg
Cout out vss 50f
Cin in vss 0.5p

* inner nets for the headroom replicas
Rbias_p vdd vbp 100k
Rbias_n vbn vss 100k
Rbias_c vbnc vss 100k
Rcs_top vdd cs 1meg
Rcs_bottom cs vss 3meg
Rfold_out_top vdd fold_out 3meg
Rfold_out_bottom fold_out vss 1meg
Rfold_mir_top vdd fold_mir 3meg
Rfold_mir_bottom fold_mir vss 1meg
Rdeg_out_top fold_out deg_out 1meg
Rdeg_out_bottom deg_out vss 1meg
Rdeg_mir_top fold_mir deg_mir 1meg
Rdeg_mir_bottom deg_mir vss 1meg
Rmir_top vdd mir 1meg
Rmir_bottom mir vss 1meg
.ends csa_amp
