CSA amplifier-alone noise through an ideal CR-RC^2
* By hand from the project root at tt: ngspice -b benches/csa_noise.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. signoff runs it at both ends of the vcsa window (the row's at key sets vcsa_end)
* and then benches/csa_noise_shares.tcl, which groups the integrated contributions by device.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.param vdd=1.2 vcsa_end=${bias.vcsa_low} tau=0.88u shaping_resistance=1k charge=10f

* supply and references
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 {vcsa_end} ac 1
Vvref_out vref_out 0 ${bias.vref_out}

* noiseless bias lines
* The replicas set the DC levels as in the open-loop bench, and each line then passes a noiseless filter with
* a corner near 0.16 mHz, so no bias noise reaches the cell in the signal band.
${fragment fragments/amp_bias.sp}
Evbp vbp_buffer 0 bias_vbp 0 1
Rvbp vbp_buffer vbp 1e11 noisy=0
Cvbp vbp 0 10n
Evbn vbn_buffer 0 bias_vbn 0 1
Rvbn vbn_buffer vbn 1e11 noisy=0
Cvbn vbn 0 10n
Evbnc vbnc_buffer 0 bias_vbnc 0 1
Rvbnc vbnc_buffer vbnc 1e11 noisy=0
Cvbnc vbnc 0 10n

* amplifier
Xdut in vcsa out vbp vbn vbnc vdd 0 csa_amp

* strip at 18.4 mV/fC: detector, the open 4C capacitor and wiring, with Cf = 4C
* Rservo is a noiseless 500 Mohm reset, and Gshift moves the output's rest level from the strip's to vref_out.
Cdetector in 0 5p
Copen in 0 200f
Cwiring in 0 50f
Cf out in 200f
Rservo out in 500meg noisy=0
Gshift in 0 vref_out vcsa {1/500meg}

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

* integrated noise, every contribution written for the share script
noise v(shaped) vvcsa dec 30 10 100e6 1
setplot noise2
print onoise_total
print all > noise_contributions.txt
destroy all

* charge gain in V per electron
tran 5n 8u
meas tran peak_v max v(shaped) from=1u to=8u
let charge_gain = peak_v/(10e-15/1.602176634e-19)
print charge_gain
.endc
.end
