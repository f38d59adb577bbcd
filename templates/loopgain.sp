CSA loop gain at 9.2 mV/fC, with the shaper's Cz and in fast mode, the probe between csa_amp and csa_feedback
* By hand from the project root at tt: ngspice -b benches/loopgain.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. Every figure is printed once with vcsa at each end of its window. At 9.2 the
* feedback factor, and so the loop bandwidth, is the largest of the four settings.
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

* CSA with the loop broken between the amplifier's output and the feedback network
Xamp in vcsa amp_out vbp vbn vbnc vdd 0 csa_amp
Xfeedback in out vref_out fast g1 g0 vbk pz1 pz2 pz4 mirror_gate vdd 0 csa_feedback
Cstrip in 0 5p

* the shaper's Cz into its virtual ground, out of circuit until the loaded run
Cshaper amp_out 0 1e-18

* The real reset is the strip's only DC path, and the operating point can also settle with the strip and
* the output near the top rail, so Newton starts from the rest levels.
.nodeset v(in)=${bias.vcsa_low} v(amp_out)=${bias.vref_out}

* probe: Vinj carries the voltage injection in the first AC run and measures the return current in the second
Vinj out amp_out dc 0 ac 1
Iinj 0 out dc 0 ac 0

.control
set num_threads=1

foreach vcsa_end ${bias.vcsa_low} ${bias.vcsa_high}
  alter vvcsa dc = $vcsa_end

  * reset in charge at 9.2
  alter vfast dc = 0
  op
  let vdd_level = v(vdd)
  set vdd_level = "$&vdd_level"
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  let t_voltage = -v(amp_out)/v(out)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1 1g
  let return_current = i(vinj)
  let t_current = return_current/(1 - return_current)

  * Middlebrook's loop gain
  let loop = ({$voltage_plot}.t_voltage*t_current - 1)/({$voltage_plot}.t_voltage + t_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac dc_loop_db find loop_db at=1
  meas ac midband_loop_db find loop_db at=10k
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + phase_at_ugf
  print ugf_mhz pm_deg

  * the same with Cz on the output
  alter @cshaper[capacitance] = {${cz.units}*${cz.c}}
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  let t_voltage = -v(amp_out)/v(out)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1 1g
  let return_current = i(vinj)
  let t_current = return_current/(1 - return_current)
  let loop = ({$voltage_plot}.t_voltage*t_current - 1)/({$voltage_plot}.t_voltage + t_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac loaded_ugf_hz when loop_db=0 fall=1
  meas ac loaded_phase_at_ugf find loop_phase when loop_db=0 fall=1
  let loaded_ugf_mhz = loaded_ugf_hz/1e6
  let loaded_pm_deg = 180 + loaded_phase_at_ugf
  print loaded_ugf_mhz loaded_pm_deg
  alter @cshaper[capacitance] = 1e-18

  * fast mode, where Cz is parked: the CSA a follower onto the strip through the fast-start switch
  alter vfast dc = $vdd_level
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  let t_voltage = -v(amp_out)/v(out)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1 1g
  let return_current = i(vinj)
  let t_current = return_current/(1 - return_current)
  let loop = ({$voltage_plot}.t_voltage*t_current - 1)/({$voltage_plot}.t_voltage + t_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac fast_dc_loop_db find loop_db at=1
  meas ac fast_ugf_hz when loop_db=0 fall=1
  meas ac fast_phase_at_ugf find loop_phase when loop_db=0 fall=1
  let fast_ugf_mhz = fast_ugf_hz/1e6
  let fast_pm_deg = 180 + fast_phase_at_ugf
  print fast_ugf_mhz fast_pm_deg
end
.endc
.end
