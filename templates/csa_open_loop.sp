CSA open-loop gain, loop gain and headroom
* By hand from the project root at tt: ngspice -b benches/csa_open_loop.sp, with "set ngbehavior=hsa" in the
* .spiceinit as signoff has it. Without hsa the kit models give other operating points.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csa_amp.spice
.param vdd=1.2

* supply and bias
Vdd vdd 0 {vdd}
Vsupply vdd vdd_dut 0
Ibp ibp 0 ${bias.ibp}
Ibn 0 ibn ${bias.ibn}

* vcsa from a one-finger replica of the pair
* Its source sits vtail below vdd and it carries the pair's current per finger, so vcsa follows the
* pair's threshold over the corners as the bias cell will. The VCVS makes vcsa an AC ground.
Vtail_drop vdd replica_cs ${bias.vtail}
Xreplica_pair replica_gate replica_gate replica_cs replica_cs ${pair_a.model} W=${pair_a.w} L=${pair_a.l} nf=1
Ireplica_pair replica_gate 0 {20e-6/${pair_a.nf}}
Evcsa vcsa 0 replica_gate 0 1

* amplifier
Xdut in vcsa out ibp ibn vdd_dut 0 csa_amp

* strip, feedback and reset stand-in
* Vlift moves the output above rest in the second operating point, with no current in Rf.
Cstrip strip 0 5p
Cf out strip 200f
Rf out reset_mid 500meg
Vlift reset_mid strip dc 0

* loop break with both injections
* Vinj carries the voltage injection in the first AC run and measures the return current in the second.
Vinj in strip dc 0 ac 1
Iinj 0 in dc 0 ac 0

* headroom replicas
* Extracted devices are renumbered, so VDSAT comes from one-finger copies driven from the cell's nets.
Esink_out_d sink_out_d 0 xdut.fold_out 0 1
Esink_out_g sink_out_g 0 ibn 0 1
Xreplica_sink_out sink_out_d sink_out_g 0 0 ${sink_out.model} W=${sink_out.w} L=${sink_out.l} nf=1

Esink_mir_d sink_mir_d 0 xdut.fold_mir 0 1
Esink_mir_g sink_mir_g 0 ibn 0 1
Xreplica_sink_mir sink_mir_d sink_mir_g 0 0 ${sink_mir.model} W=${sink_mir.w} L=${sink_mir.l} nf=1

Ecasc_out_d casc_out_d 0 out 0 1
Ecasc_out_g casc_out_g 0 xdut.vbnc 0 1
Ecasc_out_s casc_out_s 0 xdut.fold_out 0 1
Xreplica_casc_out casc_out_d casc_out_g casc_out_s 0 ${casc_out.model} W=${casc_out.w} L=${casc_out.l} nf=1

Ecasc_mir_d casc_mir_d 0 xdut.mir 0 1
Ecasc_mir_g casc_mir_g 0 xdut.vbnc 0 1
Ecasc_mir_s casc_mir_s 0 xdut.fold_mir 0 1
Xreplica_casc_mir casc_mir_d casc_mir_g casc_mir_s 0 ${casc_mir.model} W=${casc_mir.w} L=${casc_mir.l} nf=1

Eload_out_d load_out_d 0 out 0 1
Eload_out_g load_out_g 0 xdut.mir 0 1
Xreplica_load_out load_out_d load_out_g vdd vdd ${load_out.model} W=${load_out.w} L=${load_out.l} nf=1

Etail_d tail_d 0 xdut.cs 0 1
Etail_g tail_g 0 ibp 0 1
Xreplica_tail tail_d tail_g vdd vdd ${tail.model} W=${tail.w} L=${tail.l} nf=1

.control
set num_threads=1

* rest point
op
let vcsa_v = v(vcsa)
let vout_v = v(out)
let supply_ua = 1e6*i(vsupply)
let sink_out_mv = 1e3*(@m.xreplica_sink_out.m${sink_out.model}[vds] - @m.xreplica_sink_out.m${sink_out.model}[vdsat])
let sink_mir_mv = 1e3*(@m.xreplica_sink_mir.m${sink_mir.model}[vds] - @m.xreplica_sink_mir.m${sink_mir.model}[vdsat])
let casc_out_mv = 1e3*(@m.xreplica_casc_out.m${casc_out.model}[vds] - @m.xreplica_casc_out.m${casc_out.model}[vdsat])
let casc_mir_mv = 1e3*(@m.xreplica_casc_mir.m${casc_mir.model}[vds] - @m.xreplica_casc_mir.m${casc_mir.model}[vdsat])
let load_out_mv = 1e3*(@m.xreplica_load_out.m${load_out.model}[vds] - @m.xreplica_load_out.m${load_out.model}[vdsat])
let tail_mv = 1e3*(@m.xreplica_tail.m${tail.model}[vds] - @m.xreplica_tail.m${tail.model}[vdsat])
print vcsa_v vout_v supply_ua
print sink_out_mv sink_mir_mv casc_out_mv casc_mir_mv load_out_mv tail_mv

* voltage injection
ac dec 40 0.01 1g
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
let loop = (ac1.t_voltage*t_current - 1)/(ac1.t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_at_ugf
print ugf_mhz pm_deg

* output held 0.35 V above rest
alter @vlift[dc] = 0.35
op
let load_top_mv = 1e3*(@m.xreplica_load_out.m${load_out.model}[vds] - @m.xreplica_load_out.m${load_out.model}[vdsat])
print load_top_mv
.endc
.end
