CSA and shaper start-up from power-down with the strip at 0 V, fast held high for 4 us
* By hand from the project root at tt: ngspice -b benches/chain_startup.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. The shaper output is judged against the powered operating point of this same
* deck (every source at its dc value), never the end of the transient.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.include cells/csa_feedback.spice
.include cells/shaper.spice
.param vdd=1.2 vcsa_end=${bias.vcsa_low} stage2_gain={${rc.units}/${ra.units}}
* Newton fails on the extracted cells, and ngspice's default dynamic gmin stepping fails after it too.
* Ten steps of the older gmin stepping, then source stepping, take about half the time. The start-up
* times moved by up to 1 us with it, because the output's last millivolt settles slowly.
.option gminsteps=10

* supply, and references that come up at t = 0
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 dc {vcsa_end} pwl(0 0 10n {vcsa_end})
Vvref_out vref_out 0 dc ${bias.vref_out} pwl(0 0 10n ${bias.vref_out})
Vvs1 vs1 0 dc ${bias.vs1} pwl(0 0 10n ${bias.vs1})
Vvs2 vs2 0 dc {(${bias.vsh} + stage2_gain*${bias.vs1})/(1 + stage2_gain)}
+ pwl(0 0 10n {(${bias.vsh} + stage2_gain*${bias.vs1})/(1 + stage2_gain)})

* bias replicas of the chain bench, and ideal bias lines that switch from their power-down rails to the
* replicas' levels at t = 0
Vpower power 0 dc 1 pwl(0 0 10n 1)
${fragment fragments/amp_bias.sp}
${fragment fragments/reset_bias.sp}
${fragment fragments/shaper_bias.sp}
Evbp vbp 0 value={v(vdd) - v(power)*(v(vdd) - v(bias_vbp))}
Evbn vbn 0 value={v(power)*v(bias_vbn)}
Evbnc vbnc 0 value={v(power)*v(bias_vbnc)}
Evbk vbk 0 value={v(vdd) - v(power)*(v(vdd) - v(bias_vbk))}
Evbo vbo 0 value={v(power)*v(bias_vbo)}

* 18.4 mV/fC, fast high from 0 to 4 us as the sequencer gives it, tau trim at its middle code
Vg1 g1 0 0
Vg0 g0 0 {vdd}
Vfast fast 0 dc 0 pwl(0 0 1n {vdd} 4u {vdd} 4.01u 0)
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0

* CSA on the strip, and the shaper
Xamp in vcsa csa vbp vbn vbnc vdd 0 csa_amp
Xfeedback in csa vref_out fast g1 g0 vbk pz1 pz2 pz4 kgate vdd 0 csa_feedback
Xshaper csa out vref_out vs1 vs2 fast pz1 pz2 pz4 kgate vbk vbo trim0 trim1 vdd 0 shaper
Cstrip in 0 5p
.ic v(in)=0

* The real reset is the strip's only DC path, and the operating point can also settle with the strip and
* the output near the top rail, so Newton starts from the rest levels.
.nodeset v(csa)=${bias.vref_out}

.control
set num_threads=1

* powered operating point
op
let vcsa_v = v(vcsa)
let out_op = v(out)
print vcsa_v out_op
set vcsa_level = "$&vcsa_v"
set out_level = "$&out_op"

* start-up, from the operating point with every source at its value at t = 0
tran 50n 30u
meas tran vcsa_edge find v(vcsa) at=4u
meas tran out_end find v(out) at=30u

* An operating point that failed to converge falls back to the sources' values at t = 0, so its vcsa
* differs from the transient's, and the run is then voided by a reference to a vector that does not exist.
let operating_point_error = abs(vcsa_edge - $vcsa_level)
if operating_point_error > 1e-3
  echo "chain_startup: the powered operating point did not converge"
  let void = powered_operating_point_not_converged
end

* The last time the output lies more than 2 mV from the operating point; 30 us if it is still outside at
* the end of the run.
let outside = abs(v(out) - $out_level) gt 2e-3
let settle_us = 1e6*vecmax(outside*time)
let end_error_mv = 1e3*(out_end - $out_level)
print settle_us end_error_mv
.endc
.end
