csa_amp operating point at rest
* The DC surroundings of the open-loop bench. bin/readoutsizer verify adds the models, temperature,
* supply voltage, cell and op run.

* supply and bias
Vdd vdd 0 {vdd}
Ibp ibp 0 ${bias.ibp}
Ibn 0 ibn ${bias.ibn}

* vcsa from a one-finger replica of the pair
Vtail_drop vdd replica_cs ${bias.vtail}
Xreplica_pair replica_gate replica_gate replica_cs replica_cs ${pair_a.model} W=${pair_a.w} L=${pair_a.l} nf=1
Ireplica_pair replica_gate 0 {20e-6/${pair_a.nf}}
Evcsa vcsa 0 replica_gate 0 1

* amplifier
Xdut in vcsa out ibp ibn vdd 0 csa_amp

* strip, feedback and reset stand-in
Cstrip in 0 5p
Cf out in 200f
Rf out in 500meg
