* csa_feedback with one inverter device, so every other kind of the sizes is left unused
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss
Xinv_fast_n fastb fast vss vss ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
.ends csa_feedback
