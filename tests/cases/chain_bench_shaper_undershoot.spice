* Ideal shaper for the chain bench tests: the ideal CR-RC^2 with a 250 mV bump on out
* at 6.8 us, a 60 mV dip on stage1 at 5.8 us and a tail on out that reaches -7 mV at 21 us
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss

* stage 1, a CR and an RC, and twice that below vs1
Ebuffer buffer vss in vss 1
Cz buffer high 1p
Rz high vss 500k noisy=0
Efirst first vss high vss 1
R1 first pole1 500k noisy=0
C1 pole1 vss 1p
Bstage1 stage1 vss v = v(vs1,vss) - 2*v(pole1,vss) - v(dip,vss)

* stage 2, an RC with gain 3 on stage 1's swing
* Stage 2 takes pole1 and not stage1, so the planted dip stays off the output.
Bsecond second vss v = 6*v(pole1,vss)
R2 second pole2 500k noisy=0
C2 pole2 vss 1p

* planted signals
Vdip dip vss pwl(0 0 5u 0 5.8u 60m 6.6u 0)
Vbump bump vss pwl(0 0 6u 0 6.8u 250m 7.6u 0)
Vtail tail vss pwl(0 0 9u 0 21u -7m 33u -14m)

* output noise, 10 kohm on 159.15 pF
Rnoise noise vss 10k
Cnoise noise vss 159.15p
Bout out vss v = 0.35 + v(pole2,vss) + v(noise,vss) + v(bump,vss) + v(tail,vss)
.ends shaper
