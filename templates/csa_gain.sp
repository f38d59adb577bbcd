CSA charge gain, rest level, reset time constant and detector leakage in every gain setting
* By hand from the project root at tt: ngspice -b benches/csa_gain.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. Every figure is printed once with vcsa at each end of its window.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.include cells/csa_feedback.spice
.param vdd=1.2

* supply and references
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 ${bias.vcsa_low}
Vvref_out vref_out 0 ${bias.vref_out}

* bias lines from replicas of the cells' own devices, as in the open-loop bench
${fragment fragments/amp_bias.sp}
${fragment fragments/reset_bias.sp}
Evbp vbp 0 bias_vbp 0 1
Evbn vbn 0 bias_vbn 0 1
Evbnc vbnc 0 bias_vbnc 0 1
Evbk vbk 0 bias_vbk 0 1

* gain select and fast start, rail to rail
Eg1 g1 0 vdd 0 0
Eg0 g0 0 vdd 0 0
Vfast fast 0 0

* CSA
Xamp in vcsa out vbp vbn vbnc vdd 0 csa_amp
Xfeedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd 0 csa_feedback

* strip, detector leakage and the test charge of electrons, each a current out of the strip
Cstrip in 0 5p

* The real reset is the strip's only DC path, and the operating point can also settle with the strip and
* the output near the top rail, so Newton starts from the rest levels.
.nodeset v(in)=${bias.vcsa_low} v(out)=${bias.vref_out}
Ileak in 0 dc 0
Icharge in 0 dc 0 ac 1 pulse(0 2u 1u 0.1n 0.1n 9.9n 1)

.control
set num_threads=1
set leakage = 100p
set swing = 0.35

* Q/Cf is taken with the nominal unit of 50 fF, never the drawn one, so a wrong unit shows in the ratio.
set unit_capacitance = 50e-15

* The step is read 0.5 us after the charge, where the loop has settled and the reset has taken less than
* 1.5 percent of it at 73.6. The reset's time constant is Cf over the reset's small-signal conductance, from
* the frequency where the CSA's transimpedance turns by 45 degrees. A 100 mV step drives the reset's pair
* past its linear range, so the step's own decay starts at the tail's slew rate and gives no time constant.
foreach vcsa_end ${bias.vcsa_low} ${bias.vcsa_high}
  alter vvcsa dc = $vcsa_end

  * 9.2 mV/fC, Cf = 8 C, 40 fC
  alter @eg1[gain] = 0
  alter @eg0[gain] = 0
  alter @icharge[pulse] = [ 0 4u 1u 0.1n 0.1n 9.9n 1 ]
  alter ileak dc = 0
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran reference find v(vref_out) at=0.9u
  let rest_mv_9p2 = 1e3*(base - reference)
  print rest_mv_9p2
  let step = early - base
  set step_v = "$&step"
  let step_ratio_9p2 = step/(40e-15/(8*$unit_capacitance))
  print step_ratio_9p2
  ac dec 20 1 10meg
  let phase = 180/pi*cph(v(out))
  meas ac reset_corner when phase=-45
  let tau_us_9p2 = 1e6/(2*pi*reset_corner)
  print tau_us_9p2
  alter ileak dc = $leakage
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran highest max v(out) from=0 to=1.6u
  meas tran reference find v(vref_out) at=0.9u
  let rest_leak_mv_9p2 = 1e3*(base - reference)
  print rest_leak_mv_9p2
  let leak_ratio_9p2 = (early - base)/$step_v
  let top_margin_mv_9p2 = 1e3*(reference + $swing - highest)
  print leak_ratio_9p2 top_margin_mv_9p2

  * 18.4 mV/fC, Cf = 4 C, 20 fC
  alter @eg1[gain] = 0
  alter @eg0[gain] = 1
  alter @icharge[pulse] = [ 0 2u 1u 0.1n 0.1n 9.9n 1 ]
  alter ileak dc = 0
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran reference find v(vref_out) at=0.9u
  let rest_mv_18p4 = 1e3*(base - reference)
  print rest_mv_18p4
  let step = early - base
  set step_v = "$&step"
  let step_ratio_18p4 = step/(20e-15/(4*$unit_capacitance))
  print step_ratio_18p4
  ac dec 20 1 10meg
  let phase = 180/pi*cph(v(out))
  meas ac reset_corner when phase=-45
  let tau_us_18p4 = 1e6/(2*pi*reset_corner)
  print tau_us_18p4
  alter ileak dc = $leakage
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran highest max v(out) from=0 to=1.6u
  meas tran reference find v(vref_out) at=0.9u
  let rest_leak_mv_18p4 = 1e3*(base - reference)
  print rest_leak_mv_18p4
  let leak_ratio_18p4 = (early - base)/$step_v
  let top_margin_mv_18p4 = 1e3*(reference + $swing - highest)
  print leak_ratio_18p4 top_margin_mv_18p4

  * 36.8 mV/fC, Cf = 2 C, 10 fC
  alter @eg1[gain] = 1
  alter @eg0[gain] = 0
  alter @icharge[pulse] = [ 0 1u 1u 0.1n 0.1n 9.9n 1 ]
  alter ileak dc = 0
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran reference find v(vref_out) at=0.9u
  let rest_mv_36p8 = 1e3*(base - reference)
  print rest_mv_36p8
  let step = early - base
  set step_v = "$&step"
  let step_ratio_36p8 = step/(10e-15/(2*$unit_capacitance))
  print step_ratio_36p8
  ac dec 20 1 10meg
  let phase = 180/pi*cph(v(out))
  meas ac reset_corner when phase=-45
  let tau_us_36p8 = 1e6/(2*pi*reset_corner)
  print tau_us_36p8
  alter ileak dc = $leakage
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran highest max v(out) from=0 to=1.6u
  meas tran reference find v(vref_out) at=0.9u
  let rest_leak_mv_36p8 = 1e3*(base - reference)
  print rest_leak_mv_36p8
  let leak_ratio_36p8 = (early - base)/$step_v
  let top_margin_mv_36p8 = 1e3*(reference + $swing - highest)
  print leak_ratio_36p8 top_margin_mv_36p8

  * 73.6 mV/fC, Cf = 1 C, 5 fC
  alter @eg1[gain] = 1
  alter @eg0[gain] = 1
  alter @icharge[pulse] = [ 0 0.5u 1u 0.1n 0.1n 9.9n 1 ]
  alter ileak dc = 0
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran reference find v(vref_out) at=0.9u
  let rest_mv_73p6 = 1e3*(base - reference)
  print rest_mv_73p6
  let step = early - base
  set step_v = "$&step"
  let step_ratio_73p6 = step/(5e-15/(1*$unit_capacitance))
  print step_ratio_73p6
  ac dec 20 1 10meg
  let phase = 180/pi*cph(v(out))
  meas ac reset_corner when phase=-45
  let tau_us_73p6 = 1e6/(2*pi*reset_corner)
  print tau_us_73p6
  alter ileak dc = $leakage
  tran 10n 1.6u
  meas tran base find v(out) at=0.9u
  meas tran early find v(out) at=1.5u
  meas tran highest max v(out) from=0 to=1.6u
  meas tran reference find v(vref_out) at=0.9u
  let rest_leak_mv_73p6 = 1e3*(base - reference)
  print rest_leak_mv_73p6
  let leak_ratio_73p6 = (early - base)/$step_v
  let top_margin_mv_73p6 = 1e3*(reference + $swing - highest)
  print leak_ratio_73p6 top_margin_mv_73p6

end
.endc
.end
