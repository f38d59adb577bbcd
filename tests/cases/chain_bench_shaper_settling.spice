* Ideal shaper for the chain start-up tests: out 100 mV above rest while fast is high, back with a tau of 5 us
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss
Bstage1 stage1 vss v = v(vs1,vss)

* offset, charged through 1 kohm while fast is high and let go through 5 Mohm on 1 pF
Chold hold vss 1p
Rhold hold vss 5meg noisy=0
Bcharge vss hold i = 1m*min(max((v(fast,vss) - 0.5)/0.2, 0), 1)*(0.1 - v(hold,vss))

Bout out vss v = v(vref_out,vss) - 0.3 + v(hold,vss)
.ends shaper
