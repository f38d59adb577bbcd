* csa_feedback with one inverter device and one of a kind that the sizes lack
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss
Xinv_fast_n fastb fast vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
Xspare out fast vss vss ${spare_n.model} W=${spare_n.wtotal} L=${spare_n.l} nf=${spare_n.nf}
.ends csa_feedback
