* csa_feedback stand-in: an ideal feedback capacitor and reset, and one ideal shot-noise device for each group
* Each device is a shot_nfet, which the share script takes for an NMOS, so the group rules claim it. The
* reset and fast-start devices carry reset_current and fast_current, which the test sets.
.subckt csa_feedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd vss
Cfeedback out in 200f
Rreset out in 1e12 noisy=0
Xmirror in mirror_gate vss vss shot_nfet current={reset_current}
Xfast_switch out drive in vss shot_nfet current={fast_current}
Xsense_out_n sense fastb out vss shot_nfet current=1p
Xinv_fast_n fastb fast vss vss shot_nfet current=1p
.ends csa_feedback

* Full shot noise 2qI from drain to source with no DC current. A diode held by a large capacitor carries
* the current, its noise is copied across the device, and a fixed source cancels the copy's DC.
.subckt shot_nfet d g s b current=100p
Ifeed 0 feed {current}
Chold feed 0 1u
Vsense feed junction 0
Dshot junction 0 shot_diode
Fcopy d s Vsense 1
Ioffset s d {current}
Rchannel d s 1e12 noisy=0
Rgate g s 1e12 noisy=0
.model shot_diode d is=1e-16 n=1 rs=0
.ends shot_nfet
