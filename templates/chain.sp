CSA and shaper: charge gain, peaking and baseline after the pulse in every setting, noise by cell and group
* By hand from the project root at tt: ngspice -b benches/chain.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. signoff runs benches/csa_noise_shares.tcl on the three cells after each run.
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

* Each setting takes the charge that keeps the peak near 368 mV, arriving at 1 us. The peak time is the
* middle of the two crossings of 99.9 percent of the peak, and the baseline is read 20 us after the charge.
* 9.2 mV/fC, 40 fC
alter @eg1[gain] = 0
alter @eg0[gain] = 0
alter @icharge[pulse] = [ 0 4u 1u 0.1n 0.1n 9.9n 1 ]
tran 100n 21.5u
meas tran base find v(out) at=0.95u
meas tran top max v(out) from=1u to=8u
let level = base + 0.999*(top - base)
meas tran rising when v(out)=level rise=1 from=1u
meas tran falling when v(out)=level fall=1 from=1u
meas tran after find v(out) at=21u
let gain_9p2 = 1e3*(top - base)/40
let peak_us_9p2 = 1e6*((rising + falling)/2 - 1u)
let baseline_mv_9p2 = 1e3*abs(after - base)
print gain_9p2 peak_us_9p2 baseline_mv_9p2

* 18.4 mV/fC, 20 fC
alter @eg1[gain] = 0
alter @eg0[gain] = 1
alter @icharge[pulse] = [ 0 2u 1u 0.1n 0.1n 9.9n 1 ]
tran 100n 21.5u
meas tran base find v(out) at=0.95u
meas tran top max v(out) from=1u to=8u
let level = base + 0.999*(top - base)
meas tran rising when v(out)=level rise=1 from=1u
meas tran falling when v(out)=level fall=1 from=1u
meas tran after find v(out) at=21u
let gain_18p4 = 1e3*(top - base)/20
let peak_us_18p4 = 1e6*((rising + falling)/2 - 1u)
let baseline_mv_18p4 = 1e3*abs(after - base)
print gain_18p4 peak_us_18p4 baseline_mv_18p4
set gain_18p4_value = "$&gain_18p4"

* 36.8 mV/fC, 10 fC
alter @eg1[gain] = 1
alter @eg0[gain] = 0
alter @icharge[pulse] = [ 0 1u 1u 0.1n 0.1n 9.9n 1 ]
tran 100n 21.5u
meas tran base find v(out) at=0.95u
meas tran top max v(out) from=1u to=8u
let level = base + 0.999*(top - base)
meas tran rising when v(out)=level rise=1 from=1u
meas tran falling when v(out)=level fall=1 from=1u
meas tran after find v(out) at=21u
let gain_36p8 = 1e3*(top - base)/10
let peak_us_36p8 = 1e6*((rising + falling)/2 - 1u)
let baseline_mv_36p8 = 1e3*abs(after - base)
print gain_36p8 peak_us_36p8 baseline_mv_36p8

* 73.6 mV/fC, 5 fC
alter @eg1[gain] = 1
alter @eg0[gain] = 1
alter @icharge[pulse] = [ 0 0.5u 1u 0.1n 0.1n 9.9n 1 ]
tran 100n 21.5u
meas tran base find v(out) at=0.95u
meas tran top max v(out) from=1u to=8u
let level = base + 0.999*(top - base)
meas tran rising when v(out)=level rise=1 from=1u
meas tran falling when v(out)=level fall=1 from=1u
meas tran after find v(out) at=21u
let gain_73p6 = 1e3*(top - base)/5
let peak_us_73p6 = 1e6*((rising + falling)/2 - 1u)
let baseline_mv_73p6 = 1e3*abs(after - base)
print gain_73p6 peak_us_73p6 baseline_mv_73p6

* noise at 18.4 mV/fC. The transients run first, because a noise analysis ahead of them once left an
* extracted CSA's transient near the top rail.
let charge_gain = $gain_18p4_value*1.602176634e-7
print charge_gain
destroy all
reset
alter @eg1[gain] = 0
alter @eg0[gain] = 1
noise v(out) vvcsa dec 30 10 100e6 1
setplot noise2
print onoise_total
print all > noise_contributions.txt
.endc
.end
