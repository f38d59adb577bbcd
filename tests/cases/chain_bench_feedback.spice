* Ideal csa_feedback for the chain bench tests: capacitors of 1, 1, 2 and 4 units of 50 fF switched as in
* the cell, a 1 Tohm reset servo on vref_out, a 10 ohm fast-start switch, and no noise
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

* fast start, closed above 0.9 V of fast, open below 0.7 V and so before the release
Bfast out in i = v(out,in)*(1e-15 + 0.1*min(max((v(fast,vss) - 0.7)/0.2, 0), 1))

* reset, following vref_out while fast is high
* The servo is a thousand times weaker than the cell's, so the output's decay over the 20 us of a
* baseline reading stays under a microvolt.
Bsense sense vss v = v(vref_out,vss) + u(0.6 - v(fast,vss))*(v(out,vss) - v(vref_out,vss))
Greset vss in sense vref_out 1p

* mirror gate, on vref_out
Rmirror vref_out mirror_gate 1meg noisy=0
Cmirror mirror_gate vss 1p
.ends csa_feedback
