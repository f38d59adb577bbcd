CSA start-up from power-down with the strip at 0 V, fast held high for 4 us
* By hand from the project root at tt: ngspice -b benches/csa_startup.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. The operating point that the output is judged against is the powered one of
* this same deck (every source at its dc value), never the end of the transient.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.include cells/csa_feedback.spice
.param vdd=1.2 vcsa_end=${bias.vcsa_low}

* supply, and references that come up at t = 0
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 dc {vcsa_end} pwl(0 0 10n {vcsa_end})
Vvref_out vref_out 0 dc ${bias.vref_out} pwl(0 0 10n ${bias.vref_out})

* bias replicas of the gain bench, and ideal bias lines that switch from their power-down rails to the
* replicas' levels at t = 0, because a 200 pA replica alone would take microseconds to charge its own gate
Vpower power 0 dc 1 pwl(0 0 10n 1)
${fragment fragments/amp_bias.sp}
${fragment fragments/reset_bias.sp}
Evbp vbp 0 value={v(vdd) - v(power)*(v(vdd) - v(bias_vbp))}
Evbn vbn 0 value={v(power)*v(bias_vbn)}
Evbnc vbnc 0 value={v(power)*v(bias_vbnc)}
Evbk vbk 0 value={v(vdd) - v(power)*(v(vdd) - v(bias_vbk))}

* 18.4 mV/fC, fast high from 0 to 4 us as the sequencer gives it
Vg1 g1 0 0
Vg0 g0 0 {vdd}
Vfast fast 0 dc 0 pwl(0 0 1n {vdd} 4u {vdd} 4.01u 0)

* CSA on the strip
Xamp in vcsa out vbp vbn vbnc vdd 0 csa_amp
Xfeedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd 0 csa_feedback
Cstrip in 0 5p
.ic v(in)=0

* The real reset is the strip's only DC path, and the operating point can also settle with the strip and
* the output near the top rail, so Newton starts from the rest levels.
.nodeset v(out)=${bias.vref_out}

.control
set num_threads=1

* powered operating point
op
let vcsa_v = v(vcsa)
let out_op = v(out)
let mirror_op = v(mirror_gate)
print vcsa_v out_op mirror_op
set vcsa_level = "$&vcsa_v"
set out_level = "$&out_op"
set mirror_level = "$&mirror_op"

* start-up, from the operating point with every source at its value at t = 0
tran 5n 6u
meas tran strip_edge find v(in) at=4u
meas tran out_after find v(out) at=6u
meas tran mirror_edge find v(mirror_gate) at=4u
meas tran vcsa_edge find v(vcsa) at=4u

* An operating point that failed to converge falls back to the sources' values at t = 0, so its vcsa
* differs from the transient's, and the run is then voided by a reference to a vector that does not exist.
let operating_point_error = abs(vcsa_edge - $vcsa_level)
if operating_point_error > 1e-3
  echo "csa_startup: the powered operating point did not converge"
  let void = powered_operating_point_not_converged
end
let strip_offset_mv = 1e3*(strip_edge - $vcsa_level)
let strip_edge_mv = 1e3*abs(strip_edge - $vcsa_level)
let residual_2us_mv = 1e3*abs(out_after - $out_level)
let mirror_edge_mv = 1e3*(mirror_edge - $mirror_level)
let mirror_error_mv = abs(mirror_edge_mv)
print strip_offset_mv strip_edge_mv residual_2us_mv mirror_edge_mv mirror_error_mv
.endc
.end
