* csa_amp: folded cascode with a PMOS input pair
* Drain and source areas follow the PDK's own symbols (0.29 um of diffusion per finger side), so the schematic
* carries junction capacitance close to the drawn layout.
.subckt csa_amp in vcsa out ibp ibn vdd vss

* input pair and tail
Xtail cs ibp vdd vdd ${tail.model} W=${tail.wtotal} L=${tail.l} nf=${tail.nf}
+ ad='int((${tail.nf}+1)/2)*${tail.w}*0.29' as='int((${tail.nf}+2)/2)*${tail.w}*0.29'
+ pd='2*int((${tail.nf}+1)/2)*(${tail.w}+0.29)' ps='2*int((${tail.nf}+2)/2)*(${tail.w}+0.29)'
Xpair_a fold_out in cs cs ${pair_a.model} W=${pair_a.wtotal} L=${pair_a.l} nf=${pair_a.nf}
+ ad='int((${pair_a.nf}+1)/2)*${pair_a.w}*0.29' as='int((${pair_a.nf}+2)/2)*${pair_a.w}*0.29'
+ pd='2*int((${pair_a.nf}+1)/2)*(${pair_a.w}+0.29)' ps='2*int((${pair_a.nf}+2)/2)*(${pair_a.w}+0.29)'
Xpair_b fold_mir vcsa cs cs ${pair_b.model} W=${pair_b.wtotal} L=${pair_b.l} nf=${pair_b.nf}
+ ad='int((${pair_b.nf}+1)/2)*${pair_b.w}*0.29' as='int((${pair_b.nf}+2)/2)*${pair_b.w}*0.29'
+ pd='2*int((${pair_b.nf}+1)/2)*(${pair_b.w}+0.29)' ps='2*int((${pair_b.nf}+2)/2)*(${pair_b.w}+0.29)'

* folded sinks and cascodes
Xsink_out fold_out ibn vss vss ${sink_out.model} W=${sink_out.wtotal} L=${sink_out.l} nf=${sink_out.nf}
+ ad='int((${sink_out.nf}+1)/2)*${sink_out.w}*0.29' as='int((${sink_out.nf}+2)/2)*${sink_out.w}*0.29'
+ pd='2*int((${sink_out.nf}+1)/2)*(${sink_out.w}+0.29)' ps='2*int((${sink_out.nf}+2)/2)*(${sink_out.w}+0.29)'
Xsink_mir fold_mir ibn vss vss ${sink_mir.model} W=${sink_mir.wtotal} L=${sink_mir.l} nf=${sink_mir.nf}
+ ad='int((${sink_mir.nf}+1)/2)*${sink_mir.w}*0.29' as='int((${sink_mir.nf}+2)/2)*${sink_mir.w}*0.29'
+ pd='2*int((${sink_mir.nf}+1)/2)*(${sink_mir.w}+0.29)' ps='2*int((${sink_mir.nf}+2)/2)*(${sink_mir.w}+0.29)'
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

* bias diodes and cascode bias
Xdiode_p ibp ibp vdd vdd ${diode_p.model} W=${diode_p.wtotal} L=${diode_p.l} nf=${diode_p.nf}
+ ad='int((${diode_p.nf}+1)/2)*${diode_p.w}*0.29' as='int((${diode_p.nf}+2)/2)*${diode_p.w}*0.29'
+ pd='2*int((${diode_p.nf}+1)/2)*(${diode_p.w}+0.29)' ps='2*int((${diode_p.nf}+2)/2)*(${diode_p.w}+0.29)'
Xdiode_n ibn ibn vss vss ${diode_n.model} W=${diode_n.wtotal} L=${diode_n.l} nf=${diode_n.nf}
+ ad='int((${diode_n.nf}+1)/2)*${diode_n.w}*0.29' as='int((${diode_n.nf}+2)/2)*${diode_n.w}*0.29'
+ pd='2*int((${diode_n.nf}+1)/2)*(${diode_n.w}+0.29)' ps='2*int((${diode_n.nf}+2)/2)*(${diode_n.w}+0.29)'
Xvbnc_src vbnc ibp vdd vdd ${vbnc_src.model} W=${vbnc_src.wtotal} L=${vbnc_src.l} nf=${vbnc_src.nf}
+ ad='int((${vbnc_src.nf}+1)/2)*${vbnc_src.w}*0.29' as='int((${vbnc_src.nf}+2)/2)*${vbnc_src.w}*0.29'
+ pd='2*int((${vbnc_src.nf}+1)/2)*(${vbnc_src.w}+0.29)' ps='2*int((${vbnc_src.nf}+2)/2)*(${vbnc_src.w}+0.29)'
Xvbnc_diode vbnc vbnc vss vss ${vbnc_diode.model} W=${vbnc_diode.wtotal} L=${vbnc_diode.l} nf=${vbnc_diode.nf}
+ ad='int((${vbnc_diode.nf}+1)/2)*${vbnc_diode.w}*0.29' as='int((${vbnc_diode.nf}+2)/2)*${vbnc_diode.w}*0.29'
+ pd='2*int((${vbnc_diode.nf}+1)/2)*(${vbnc_diode.w}+0.29)' ps='2*int((${vbnc_diode.nf}+2)/2)*(${vbnc_diode.w}+0.29)'

.ends csa_amp
