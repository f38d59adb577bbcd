* shaper with one inverter device and one of a kind that neither sizes file has
.subckt shaper in out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd vss
Xinv_fastb_n fastb fast vss vss ${inv_n.model} W=${inv_n.wtotal} L=${inv_n.l} nf=${inv_n.nf}
Xspare out fast vss vss ${spare_n.model} W=${spare_n.wtotal} L=${spare_n.l} nf=${spare_n.nf}
.ends shaper
