shaper_ota operating point at rest
* A follower at stage 1's rest level with its Miller capacitor and no load current. bin/readoutsizer
* verify adds the models, temperature, supply voltage, cell and op run.

* supply and stage 1's level
Vdd vdd 0 {vdd}
Vvs1 vs1 0 ${bias.input_level}

${fragment fragments/shaper_bias.sp}

Xdut vs1 out out comp bias_vbo vdd 0 shaper_ota
Ccomp comp out 1p
Cload out 0 1p
