* Ideal shaper for the chain bench tests whose output and stage1 never move from rest
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss
Bstage1 stage1 vss v = v(vs1,vss)
Bout out vss v = 0.35
.ends shaper
