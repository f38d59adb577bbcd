csa_amp operating point at rest
* The DC surroundings of the open-loop bench with vcsa at the low end of its window. bin/readoutsizer verify
* adds the models, temperature, supply voltage, cell and op run.

* supply and references
Vdd vdd 0 {vdd}
Vvcsa vcsa 0 ${bias.vcsa_low}
Vvref_out vref_out 0 ${bias.vref_out}

* bias lines from replicas of the cell's own devices
${fragment fragments/amp_bias.sp}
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
