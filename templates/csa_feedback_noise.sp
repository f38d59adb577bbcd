CSA noise with its feedback cell at 18.4 mV/fC through an ideal CR-RC^2
* By hand from the project root at tt: ngspice -b benches/csa_feedback_noise.sp, with "set ngbehavior=hsa" in
* the .spiceinit as signoff has it. signoff runs benches/csa_noise_shares.tcl on both cells after each run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.include cells/csa_feedback.spice
.param vdd=1.2 vcsa_end=${bias.vcsa_low} tau=0.88u shaping_resistance=1k charge=10f

* supply and references
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 {vcsa_end} ac 1
Vvref_out vref_out 0 ${bias.vref_out}

* noiseless bias lines
* The replicas set the DC levels as in the noise bench of the amplifier alone, and each line then passes a
* noiseless filter with a corner near 0.16 mHz, so no bias noise reaches the cells in the signal band.
${fragment fragments/amp_bias.sp}
${fragment fragments/reset_bias.sp}
Evbp vbp_buffer 0 bias_vbp 0 1
Rvbp vbp_buffer vbp 1e11 noisy=0
Cvbp vbp 0 10n
Evbn vbn_buffer 0 bias_vbn 0 1
Rvbn vbn_buffer vbn 1e11 noisy=0
Cvbn vbn 0 10n
Evbnc vbnc_buffer 0 bias_vbnc 0 1
Rvbnc vbnc_buffer vbnc 1e11 noisy=0
Cvbnc vbnc 0 10n
Evbk vbk_buffer 0 bias_vbk 0 1
Rvbk vbk_buffer vbk 1e11 noisy=0
Cvbk vbk 0 10n

* 18.4 mV/fC with fast low: capacitors 1 to 3 closed (4C), capacitor 4 parked on vref_out
Vg1 g1 0 0
Vg0 g0 0 {vdd}
Vfast fast 0 0

* CSA, held at rest by its own reset
Xamp in vcsa out vbp vbn vbnc vdd 0 csa_amp
Xfeedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd 0 csa_feedback

* strip: detector and wiring, as in the amplifier-alone bench
Cdetector in 0 5p

* The real reset is the strip's only DC path, and the operating point can also settle with the strip and
* the output near the top rail, so Newton starts from the rest levels.
.nodeset v(in)={vcsa_end} v(out)=${bias.vref_out}
Cwiring in 0 50f

* test charge of electrons, a current pulse out of the strip
Icharge in 0 dc 0 pulse(0 {charge/10n} 1u 0.1n 0.1n 9.9n 1)

* ideal CR-RC^2, noiseless
Eoutput stage0 0 out vref_out 1
Cdifferentiator stage0 differentiator {tau/shaping_resistance}
Rdifferentiator differentiator 0 {shaping_resistance} noisy=0
Edifferentiator stage1 0 differentiator 0 1
Rintegrator1 stage1 integrator1 {shaping_resistance} noisy=0
Cintegrator1 integrator1 0 {tau/shaping_resistance}
Eintegrator1 stage2 0 integrator1 0 1
Rintegrator2 stage2 integrator2 {shaping_resistance} noisy=0
Cintegrator2 integrator2 0 {tau/shaping_resistance}
Eshaped shaped 0 integrator2 0 1

.control
set num_threads=1

* charge gain in V per electron, from the peak above the level just before the charge
* The transient runs first, because after the noise analysis the extracted CSA at ff_hot started its
* transient near the top rail.
tran 5n 8u
meas tran base_v find v(shaped) at=1u
meas tran peak_v max v(shaped) from=1u to=8u
let charge_gain = (peak_v - base_v)/(10e-15/1.602176634e-19)
print charge_gain
destroy all
reset

* integrated noise, every contribution written for the share script
noise v(shaped) vvcsa dec 30 10 100e6 1
setplot noise2
print onoise_total
print all > noise_contributions.txt
.endc
.end
