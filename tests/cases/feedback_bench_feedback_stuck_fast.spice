* Ideal csa_feedback for the feedback bench tests whose fast-start switch never closes, its gate cut off fast
* and held on vss: capacitors of 1, 1, 2 and 4 units of 50 fF, a linear 1 Gohm reset servo and a mirror filter
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss

* gain decode and release, 0 to 1 V
Bhigh1 high1 vss v = u(v(g1,vss) - 0.6)
Bhigh0 high0 vss v = u(v(g0,vss) - 0.6)
Brelease release vss v = min(max((0.5 - v(fast,vss))/0.2, 0), 1)
Bclose1 close1 vss v = v(release,vss)
Bclose2 close2 vss v = v(release,vss)*(1 - v(high1,vss)*v(high0,vss))
Bclose3 close3 vss v = v(release,vss)*(1 - v(high1,vss))
Bclose4 close4 vss v = v(release,vss)*(1 - v(high1,vss))*(1 - v(high0,vss))

* feedback capacitors, parked on vref_out while open
* Each switch is a conductance of 1 S times its control, because ngspice's own switch did not follow its
* control in the AC analyses of these benches.
C1 plate1 in 50f
Bseries1 plate1 out i = v(plate1,out)*(1e-15 + v(close1,vss))
Bpark1 plate1 vref_out i = v(plate1,vref_out)*(1e-15 + 1 - v(close1,vss))
C2 plate2 in 50f
Bseries2 plate2 out i = v(plate2,out)*(1e-15 + v(close2,vss))
Bpark2 plate2 vref_out i = v(plate2,vref_out)*(1e-15 + 1 - v(close2,vss))
C3 plate3 in 100f
Bseries3 plate3 out i = v(plate3,out)*(1e-15 + v(close3,vss))
Bpark3 plate3 vref_out i = v(plate3,vref_out)*(1e-15 + 1 - v(close3,vss))
C4 plate4 in 200f
Bseries4 plate4 out i = v(plate4,out)*(1e-15 + v(close4,vss))
Bpark4 plate4 vref_out i = v(plate4,vref_out)*(1e-15 + 1 - v(close4,vss))

* fast start, its gate on vss
Bfast out in i = v(out,in)*(1e-15 + 0.1*min(max((v(vss,vss) - 0.7)/0.2, 0), 1))

* reset: the sense follows out, or vref_out while fast is high
* The servo rests 0.1 V above vref_out per volt of the strip above 0.40 V, so the rest level tells the two
* ends of the vcsa window apart.
Bsense sense vss v = v(vref_out,vss) + u(0.6 - v(fast,vss))*(v(out,vss) - v(vref_out,vss) - 0.1*(v(in,vss) - 0.4))
Greset vss in sense vref_out 1n

* mirror filter
Rmirror vref_out mirror_gate 1meg
Cmirror mirror_gate vss 1p
.ends csa_feedback
