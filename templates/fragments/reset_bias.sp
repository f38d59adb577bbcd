* The reset tail's bias comes from a copy of reset_tail held at the tail's own VSD of 0.3 V, whose current an
* ideal integrator of about 1 Hz sets to bias.reset_tail, because a diode-connected copy sits under 4 kT/q of VSD at ff and
* 85 C and sets the tail high.
Xbias_reset bias_reset_drain bias_vbk vdd vdd ${reset_tail.model} W=${reset_tail.wtotal} L=${reset_tail.l} nf=${reset_tail.nf}
Vbias_reset_drain bias_reset_drain bias_reset_level 0
Vbias_reset_level vdd bias_reset_level 0.3
Hbias_reset bias_reset_sensed 0 Vbias_reset_drain 1e9
Vbias_reset_target bias_reset_target 0 {1e9*${bias.reset_tail}}
Gbias_reset 0 bias_vbk bias_reset_sensed bias_reset_target 1e-9
Cbias_reset bias_vbk 0 1n
Rbias_reset bias_vbk 0 1e15
