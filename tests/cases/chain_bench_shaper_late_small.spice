* Ideal shaper for the chain start-up tests: out 100 mV above rest while fast is high, back with a tau of
* 0.5 us, and a later dip of 5 mV that ends at 14.1 us
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss
Bstage1 stage1 vss v = v(vs1,vss)

* offset, charged through 1 kohm while fast is high and let go through 500 kohm on 1 pF
Chold hold vss 1p
Rhold hold vss 500k noisy=0
Bcharge vss hold i = 1m*min(max((v(fast,vss) - 0.5)/0.2, 0), 1)*(0.1 - v(hold,vss))

Vlate late vss pwl(0 0 12u 0 12.1u -5m 14u -5m 14.1u 0)
Bout out vss v = v(vref_out,vss) - 0.3 + v(hold,vss) + v(late,vss)
.ends shaper
