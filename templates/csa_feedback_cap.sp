Feedback capacitance of csa_feedback in every gain setting, out driven and the strip held
* By hand from the project root at tt: ngspice -b benches/csa_feedback_cap.sp, with "set ngbehavior=hsa" in
* the .spiceinit as signoff has it. The capacitance is the imaginary part of the strip's current at 100 kHz,
* where the reset's conductance is under 1 percent of the capacitors' susceptance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_feedback.spice
.param vdd=1.2

* supply, references, the output at rest with the test signal, and the strip at vcsa
Vdd vdd 0 {vdd}
Vvref_out vref_out 0 ${bias.vref_out}
Vout out 0 dc ${bias.vref_out} ac 1
Vin in 0 ${bias.vcsa_low}

${fragment fragments/reset_bias.sp}
Evbk vbk 0 bias_vbk 0 1

* gain select and fast start, rail to rail
Eg1 g1 0 vdd 0 0
Eg0 g0 0 vdd 0 0
Vfast fast 0 0

Xfeedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd 0 csa_feedback

.control
set num_threads=1

* 9.2, 18.4, 36.8 and 73.6 mV/fC: Cf is 8, 4, 2 and 1 units of C
alter @eg1[gain] = 0
alter @eg0[gain] = 0
ac lin 1 100k 100k
let feedback_ff_9p2 = 1e15*imag(i(vin))/(2*pi*100k)
print feedback_ff_9p2

alter @eg0[gain] = 1
ac lin 1 100k 100k
let feedback_ff_18p4 = 1e15*imag(i(vin))/(2*pi*100k)
print feedback_ff_18p4

alter @eg1[gain] = 1
alter @eg0[gain] = 0
ac lin 1 100k 100k
let feedback_ff_36p8 = 1e15*imag(i(vin))/(2*pi*100k)
print feedback_ff_36p8

alter @eg0[gain] = 1
ac lin 1 100k 100k
let feedback_ff_73p6 = 1e15*imag(i(vin))/(2*pi*100k)
print feedback_ff_73p6
.endc
.end
