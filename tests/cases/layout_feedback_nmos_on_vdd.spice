* csa_feedback with an NMOS whose body is on vdd
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss
Xinv_fast_n fastb fast vss vdd ${logic_n.model} W=${logic_n.wtotal} L=${logic_n.l} nf=${logic_n.nf}
.ends csa_feedback
