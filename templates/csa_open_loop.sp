CSA open-loop gain, loop gain and headroom
* By hand from the project root at tt: ngspice -b benches/csa_open_loop.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. Without hsa the kit models give other operating points.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.param vdd=1.2

* supply and references
Vdd vdd 0 {vdd}
Vsupply vdd vdd_dut 0
Vvcsa vcsa 0 ${bias.vcsa_low}
Vvref_out vref_out 0 ${bias.vref_out}

* bias lines from replicas of the cell's own devices
* One tail finger at the tail's current per finger gives vbp, a whole sink with its degeneration gives vbn,
* and a whole cascode standing on ${bias.fold_ratio} times the sink's degeneration drop gives vbnc, which keeps
* the folding nodes clear of both the sinks and the cascodes at every corner. The buffers keep the replicas
* unloaded.
${fragment fragments/amp_bias.sp}
Evbp vbp 0 bias_vbp 0 1
Evbn vbn 0 bias_vbn 0 1
Evbnc vbnc 0 bias_vbnc 0 1

* amplifier
Xdut in vcsa out vbp vbn vbnc vdd_dut 0 csa_amp

* strip, feedback and the servo that stands for the reset
* Rservo is the 500 Mohm reset, and Gshift draws (vref_out + vlift - vcsa)/500 Mohm out of the strip, so the
* output rests at vref_out plus vlift where a plain resistive reset would hold it at the strip's level. Vlift
* raises the output above rest for the second operating point.
Cstrip strip 0 5p
Cf out strip 200f
Rservo out strip 500meg noisy=0
Vlift vref_lifted vref_out dc 0
Gshift strip 0 vref_lifted vcsa {1/500meg}

* loop break with both injections
* Vinj carries the voltage injection in the first AC run and measures the return current in the second.
Vinj in strip dc 0 ac 1
Iinj 0 in dc 0 ac 0

* headroom replicas
* Extracted devices are renumbered, so VDSAT comes from one-finger copies driven from the cell's nets.
Etail_d tail_d 0 xdut.cs 0 1
Xreplica_tail tail_d vbp vdd vdd ${tail.model} W=${tail.w} L=${tail.l} nf=1
Epair_a_d pair_a_d 0 xdut.fold_out 0 1
Epair_a_s pair_a_s 0 xdut.cs 0 1
Xreplica_pair_a pair_a_d in pair_a_s vdd ${pair_a.model} W=${pair_a.w} L=${pair_a.l} nf=1
Epair_b_d pair_b_d 0 xdut.fold_mir 0 1
Epair_b_s pair_b_s 0 xdut.cs 0 1
Xreplica_pair_b pair_b_d vcsa pair_b_s vdd ${pair_b.model} W=${pair_b.w} L=${pair_b.l} nf=1
Esink_out_d sink_out_d 0 xdut.fold_out 0 1
Esink_out_s sink_out_s 0 xdut.deg_out 0 1
Xreplica_sink_out sink_out_d vbn sink_out_s 0 ${sink_out.model} W=${sink_out.w} L=${sink_out.l} nf=1
Esink_mir_d sink_mir_d 0 xdut.fold_mir 0 1
Esink_mir_s sink_mir_s 0 xdut.deg_mir 0 1
Xreplica_sink_mir sink_mir_d vbn sink_mir_s 0 ${sink_mir.model} W=${sink_mir.w} L=${sink_mir.l} nf=1
Ecasc_out_d casc_out_d 0 out 0 1
Ecasc_out_s casc_out_s 0 xdut.fold_out 0 1
Xreplica_casc_out casc_out_d vbnc casc_out_s 0 ${casc_out.model} W=${casc_out.w} L=${casc_out.l} nf=1
Ecasc_mir_d casc_mir_d 0 xdut.mir 0 1
Ecasc_mir_s casc_mir_s 0 xdut.fold_mir 0 1
Xreplica_casc_mir casc_mir_d vbnc casc_mir_s 0 ${casc_mir.model} W=${casc_mir.w} L=${casc_mir.l} nf=1
Eload_out_d load_out_d 0 out 0 1
Eload_out_g load_out_g 0 xdut.mir 0 1
Xreplica_load_out load_out_d load_out_g vdd vdd ${load_out.model} W=${load_out.w} L=${load_out.l} nf=1
Eload_mir_d load_mir_d 0 xdut.mir 0 1
Xreplica_load_mir load_mir_d load_mir_d vdd vdd ${load_mir.model} W=${load_mir.w} L=${load_mir.l} nf=1

.control
set num_threads=1

* Every figure is printed once with vcsa at each end of its window.
foreach vcsa_end ${bias.vcsa_low} ${bias.vcsa_high}
  alter vvcsa dc = $vcsa_end
  alter vlift dc = 0
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0

  * rest point
  op
  let vcsa_v = v(vcsa)
  let vout_v = v(out)
  let fold_v = v(xdut.fold_out)
  let supply_ua = 1e6*i(vsupply)
  print vcsa_v vout_v fold_v supply_ua
  let tail_mv = 1e3*(abs(@m.xreplica_tail.m${tail.model}[vds]) - abs(@m.xreplica_tail.m${tail.model}[vdsat]))
  let pair_a_mv = 1e3*(abs(@m.xreplica_pair_a.m${pair_a.model}[vds]) - abs(@m.xreplica_pair_a.m${pair_a.model}[vdsat]))
  let pair_b_mv = 1e3*(abs(@m.xreplica_pair_b.m${pair_b.model}[vds]) - abs(@m.xreplica_pair_b.m${pair_b.model}[vdsat]))
  let sink_out_mv = 1e3*(@m.xreplica_sink_out.m${sink_out.model}[vds] - @m.xreplica_sink_out.m${sink_out.model}[vdsat])
  let sink_mir_mv = 1e3*(@m.xreplica_sink_mir.m${sink_mir.model}[vds] - @m.xreplica_sink_mir.m${sink_mir.model}[vdsat])
  let casc_out_mv = 1e3*(@m.xreplica_casc_out.m${casc_out.model}[vds] - @m.xreplica_casc_out.m${casc_out.model}[vdsat])
  let casc_mir_mv = 1e3*(@m.xreplica_casc_mir.m${casc_mir.model}[vds] - @m.xreplica_casc_mir.m${casc_mir.model}[vdsat])
  let load_out_mv = 1e3*(abs(@m.xreplica_load_out.m${load_out.model}[vds]) - abs(@m.xreplica_load_out.m${load_out.model}[vdsat]))
  let load_mir_mv = 1e3*(abs(@m.xreplica_load_mir.m${load_mir.model}[vds]) - abs(@m.xreplica_load_mir.m${load_mir.model}[vdsat]))
  print tail_mv pair_a_mv pair_b_mv sink_out_mv sink_mir_mv casc_out_mv casc_mir_mv load_out_mv load_mir_mv

  * voltage injection
  ac dec 40 0.01 1g
  set voltage_plot = $curplot
  let open_loop = db(v(out)/v(in))
  meas ac open_loop_db find open_loop at=0.01
  let t_voltage = -v(strip)/v(in)

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 0.01 1g
  let return_current = i(vinj)
  let t_current = return_current/(1 - return_current)

  * Middlebrook's loop gain
  let loop = ({$voltage_plot}.t_voltage*t_current - 1)/({$voltage_plot}.t_voltage + t_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + phase_at_ugf
  print ugf_mhz pm_deg

  * output held 0.35 V above rest
  alter vlift dc = 0.35
  op
  let tail_top_mv = 1e3*(abs(@m.xreplica_tail.m${tail.model}[vds]) - abs(@m.xreplica_tail.m${tail.model}[vdsat]))
  let pair_a_top_mv = 1e3*(abs(@m.xreplica_pair_a.m${pair_a.model}[vds]) - abs(@m.xreplica_pair_a.m${pair_a.model}[vdsat]))
  let pair_b_top_mv = 1e3*(abs(@m.xreplica_pair_b.m${pair_b.model}[vds]) - abs(@m.xreplica_pair_b.m${pair_b.model}[vdsat]))
  let sink_out_top_mv = 1e3*(@m.xreplica_sink_out.m${sink_out.model}[vds] - @m.xreplica_sink_out.m${sink_out.model}[vdsat])
  let sink_mir_top_mv = 1e3*(@m.xreplica_sink_mir.m${sink_mir.model}[vds] - @m.xreplica_sink_mir.m${sink_mir.model}[vdsat])
  let casc_out_top_mv = 1e3*(@m.xreplica_casc_out.m${casc_out.model}[vds] - @m.xreplica_casc_out.m${casc_out.model}[vdsat])
  let casc_mir_top_mv = 1e3*(@m.xreplica_casc_mir.m${casc_mir.model}[vds] - @m.xreplica_casc_mir.m${casc_mir.model}[vdsat])
  let load_out_top_mv = 1e3*(abs(@m.xreplica_load_out.m${load_out.model}[vds]) - abs(@m.xreplica_load_out.m${load_out.model}[vdsat]))
  let load_mir_top_mv = 1e3*(abs(@m.xreplica_load_mir.m${load_mir.model}[vds]) - abs(@m.xreplica_load_mir.m${load_mir.model}[vdsat]))
  print tail_top_mv pair_a_top_mv pair_b_top_mv sink_out_top_mv sink_mir_top_mv
  print casc_out_top_mv casc_mir_top_mv load_out_top_mv load_mir_top_mv
end
.endc
.end
