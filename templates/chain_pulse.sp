CSA and shaper at 18.4 mV/fC: peaking with 20 fC and stage 1's lowest level with 30 fC
* By hand from the project root at tt: ngspice -b benches/chain_pulse.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. The circuit is the chain bench's, and the runs are short, so the planted
* resistor fault reruns this deck rather than the whole chain bench.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.include cells/csa_feedback.spice
.include cells/shaper.spice
.param vdd=1.2 stage2_gain={${rc.units}/${ra.units}}
* Newton fails on the extracted cells, and ngspice's default dynamic gmin stepping fails after it too.
* Ten steps of the older gmin stepping, then source stepping, take about half the time, and gave the same
* gains, peaks and baselines to 0.05 percent at every corner.
.option gminsteps=10

* supply and references. vs2 puts the output at vsh when stage 1 rests at vs1.
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 ${bias.vcsa_low} ac 1
Vvref_out vref_out 0 ${bias.vref_out}
Vvs1 vs1 0 ${bias.vs1}
Vvs2 vs2 0 {(${bias.vsh} + stage2_gain*${bias.vs1})/(1 + stage2_gain)}

* noiseless bias lines
* The replicas of the cells' own devices set the DC levels, and each line then passes a noiseless filter
* with a corner near 0.16 mHz, so no bias noise reaches the cells in the signal band.
${fragment fragments/amp_bias.sp}
${fragment fragments/reset_bias.sp}
${fragment fragments/shaper_bias.sp}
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
Evbo vbo_buffer 0 bias_vbo 0 1
Rvbo vbo_buffer vbo 1e11 noisy=0
Cvbo vbo 0 10n

* gain select, fast start, and the tau trim at its middle code
Eg1 g1 0 vdd 0 0
Eg0 g0 0 vdd 0 0
Vfast fast 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0

* CSA and shaper
Xamp in vcsa csa vbp vbn vbnc vdd 0 csa_amp
Xfeedback in csa vref_out fast g1 g0 vbk pz1 pz2 pz4 kgate vdd 0 csa_feedback
Xshaper csa out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd 0 shaper

* strip and the test charge of electrons, a current out of the strip
Cstrip in 0 5p
Icharge in 0 dc 0 pulse(0 2u 1u 0.1n 0.1n 9.9n 1)

* The real reset is the strip's only DC path, and the operating point can also settle with the strip and
* the output near the top rail, so Newton starts from the rest levels.
.nodeset v(in)=${bias.vcsa_low} v(csa)=${bias.vref_out}

.control
set num_threads=1
alter @eg1[gain] = 0
alter @eg0[gain] = 1

* 20 fC arriving at 1 us. The peak time is the middle of the two crossings of 99.9 percent of the peak.
alter @icharge[pulse] = [ 0 2u 1u 0.1n 0.1n 9.9n 1 ]
tran 50n 8u
meas tran base find v(out) at=0.95u
meas tran top max v(out) from=1u to=8u
let level = base + 0.999*(top - base)
meas tran rising when v(out)=level rise=1 from=1u
meas tran falling when v(out)=level fall=1 from=1u
let gain_18p4 = 1e3*(top - base)/20
let peak_us_18p4 = 1e6*((rising + falling)/2 - 1u)
print gain_18p4 peak_us_18p4

* stage 1's lowest level with 30 fC
alter @icharge[pulse] = [ 0 3u 1u 0.1n 0.1n 9.9n 1 ]
tran 50n 8u
meas tran stage1_rest find v(xshaper.stage1) at=0.95u
meas tran stage1_min_v min v(xshaper.stage1) from=1u to=8u
print stage1_rest stage1_min_v
.endc
.end
