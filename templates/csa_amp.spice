* csa_amp: folded cascode with a PMOS input pair and degenerated NMOS sinks
* Drain and source areas follow the PDK's own symbols (0.29 um of diffusion per finger side), so the schematic
* carries junction capacitance close to the drawn layout. The bias lines vbp, vbn and vbnc come from outside.
.subckt csa_amp in vcsa out vbp vbn vbnc vdd vss

* input pair and tail, n-well on vdd
Xtail cs vbp vdd vdd ${tail.model} W=${tail.wtotal} L=${tail.l} nf=${tail.nf}
+ ad='int((${tail.nf}+1)/2)*${tail.w}*0.29' as='int((${tail.nf}+2)/2)*${tail.w}*0.29'
+ pd='2*int((${tail.nf}+1)/2)*(${tail.w}+0.29)' ps='2*int((${tail.nf}+2)/2)*(${tail.w}+0.29)'
Xpair_a fold_out in cs vdd ${pair_a.model} W=${pair_a.wtotal} L=${pair_a.l} nf=${pair_a.nf}
+ ad='int((${pair_a.nf}+1)/2)*${pair_a.w}*0.29' as='int((${pair_a.nf}+2)/2)*${pair_a.w}*0.29'
+ pd='2*int((${pair_a.nf}+1)/2)*(${pair_a.w}+0.29)' ps='2*int((${pair_a.nf}+2)/2)*(${pair_a.w}+0.29)'
Xpair_b fold_mir vcsa cs vdd ${pair_b.model} W=${pair_b.wtotal} L=${pair_b.l} nf=${pair_b.nf}
+ ad='int((${pair_b.nf}+1)/2)*${pair_b.w}*0.29' as='int((${pair_b.nf}+2)/2)*${pair_b.w}*0.29'
+ pd='2*int((${pair_b.nf}+1)/2)*(${pair_b.w}+0.29)' ps='2*int((${pair_b.nf}+2)/2)*(${pair_b.w}+0.29)'

* degenerated sinks and cascodes
Xsink_out fold_out vbn deg_out vss ${sink_out.model} W=${sink_out.wtotal} L=${sink_out.l} nf=${sink_out.nf}
+ ad='int((${sink_out.nf}+1)/2)*${sink_out.w}*0.29' as='int((${sink_out.nf}+2)/2)*${sink_out.w}*0.29'
+ pd='2*int((${sink_out.nf}+1)/2)*(${sink_out.w}+0.29)' ps='2*int((${sink_out.nf}+2)/2)*(${sink_out.w}+0.29)'
Xsink_mir fold_mir vbn deg_mir vss ${sink_mir.model} W=${sink_mir.wtotal} L=${sink_mir.l} nf=${sink_mir.nf}
+ ad='int((${sink_mir.nf}+1)/2)*${sink_mir.w}*0.29' as='int((${sink_mir.nf}+2)/2)*${sink_mir.w}*0.29'
+ pd='2*int((${sink_mir.nf}+1)/2)*(${sink_mir.w}+0.29)' ps='2*int((${sink_mir.nf}+2)/2)*(${sink_mir.w}+0.29)'
Xdeg_out deg_out vss vss ${deg_out.model} L=${deg_out.l}
Xdeg_mir deg_mir vss vss ${deg_mir.model} L=${deg_mir.l}
Xcasc_out out vbnc fold_out vss ${casc_out.model} W=${casc_out.wtotal} L=${casc_out.l} nf=${casc_out.nf}
+ ad='int((${casc_out.nf}+1)/2)*${casc_out.w}*0.29' as='int((${casc_out.nf}+2)/2)*${casc_out.w}*0.29'
+ pd='2*int((${casc_out.nf}+1)/2)*(${casc_out.w}+0.29)' ps='2*int((${casc_out.nf}+2)/2)*(${casc_out.w}+0.29)'
Xcasc_mir mir vbnc fold_mir vss ${casc_mir.model} W=${casc_mir.wtotal} L=${casc_mir.l} nf=${casc_mir.nf}
+ ad='int((${casc_mir.nf}+1)/2)*${casc_mir.w}*0.29' as='int((${casc_mir.nf}+2)/2)*${casc_mir.w}*0.29'
+ pd='2*int((${casc_mir.nf}+1)/2)*(${casc_mir.w}+0.29)' ps='2*int((${casc_mir.nf}+2)/2)*(${casc_mir.w}+0.29)'

* PMOS mirror load
Xload_out out mir vdd vdd ${load_out.model} W=${load_out.wtotal} L=${load_out.l} nf=${load_out.nf}
+ ad='int((${load_out.nf}+1)/2)*${load_out.w}*0.29' as='int((${load_out.nf}+2)/2)*${load_out.w}*0.29'
+ pd='2*int((${load_out.nf}+1)/2)*(${load_out.w}+0.29)' ps='2*int((${load_out.nf}+2)/2)*(${load_out.w}+0.29)'
Xload_mir mir mir vdd vdd ${load_mir.model} W=${load_mir.wtotal} L=${load_mir.l} nf=${load_mir.nf}
+ ad='int((${load_mir.nf}+1)/2)*${load_mir.w}*0.29' as='int((${load_mir.nf}+2)/2)*${load_mir.w}*0.29'
+ pd='2*int((${load_mir.nf}+1)/2)*(${load_mir.w}+0.29)' ps='2*int((${load_mir.nf}+2)/2)*(${load_mir.w}+0.29)'

.ends csa_amp
