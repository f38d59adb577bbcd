Xbias_tail bias_vbp bias_vbp vdd vdd ${tail.model} W=${tail.w} L=${tail.l} nf=1
Ibias_tail bias_vbp 0 {${bias.itail}/${tail.nf}}
Xbias_sink bias_vbn bias_vbn bias_deg 0 ${sink_out.model} W=${sink_out.wtotal} L=${sink_out.l} nf=${sink_out.nf}
Xbias_deg bias_deg 0 0 ${deg_out.model} L=${deg_out.l}
Ibias_sink vdd bias_vbn ${bias.isink}
Xbias_casc bias_vbnc bias_vbnc bias_fold 0 ${casc_out.model} W=${casc_out.wtotal} L=${casc_out.l} nf=${casc_out.nf}
Ebias_fold bias_fold 0 bias_deg 0 ${bias.fold_ratio}
Ibias_casc vdd bias_vbnc ${bias.ibranch}
