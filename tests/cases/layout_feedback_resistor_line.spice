* csa_feedback with a plain resistor line, which the generator cannot draw
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss
Xinv_fast_n fastb fast vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
Rleak in vss 1G
.ends csa_feedback
