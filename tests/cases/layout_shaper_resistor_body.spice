* shaper with a resistor unit whose body is on vdd
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss
Xinv_fastb_n fastb fast vss vss ${inv_n.model} W=${inv_n.wtotal} L=${inv_n.l} nf=${inv_n.nf}
Xr1_1 stage1 r1_1 vdd ${r1.model} L=${r1.l}
.ends shaper
