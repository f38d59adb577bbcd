csa_amp operating point at rest
* The DC surroundings of the open-loop bench with vcsa at the low end of its window. bin/readoutsizer verify
* adds the models, temperature, supply voltage, cell and op run.

* supply and references
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 ${bias.vcsa_low}
Vvref_out vref_out 0 ${bias.vref_out}

* bias lines from replicas of the cell's own devices
Xbias_tail bias_vbp bias_vbp vdd vdd ${tail.model} W=${tail.w} L=${tail.l} nf=1
Ibias_tail bias_vbp 0 {${bias.itail}/${tail.nf}}
Xbias_sink bias_vbn bias_vbn bias_deg 0 ${sink_out.model} W=${sink_out.wtotal} L=${sink_out.l} nf=${sink_out.nf}
Xbias_deg bias_deg 0 0 ${deg_out.model} L=${deg_out.l}
Ibias_sink vdd bias_vbn ${bias.isink}
Xbias_casc bias_vbnc bias_vbnc bias_fold 0 ${casc_out.model} W=${casc_out.wtotal} L=${casc_out.l} nf=${casc_out.nf}
Ebias_fold bias_fold 0 bias_deg 0 ${bias.fold_ratio}
Ibias_casc vdd bias_vbnc ${bias.ibranch}
Evbp vbp 0 bias_vbp 0 1
Evbn vbn 0 bias_vbn 0 1
Evbnc vbnc 0 bias_vbnc 0 1

* amplifier
Xdut in vcsa out vbp vbn vbnc vdd 0 csa_amp

* strip, feedback and the servo that stands for the reset
Cstrip in 0 5p
Cf out in 200f
Rservo out in 500meg noisy=0
Gshift in 0 vref_out vcsa {1/500meg}
