# ENC study of the CSA input pair

The tool's hand ENC (`sizer/enc.tcl`) gives every device and resistor of the spec file its own line, referred
to the strip through the amplifier by its role, and adds the lines beyond the amplifier that the architecture's
noise budget holds. The strip node holds the 5 pF detector, the pair device's cgg, Cf (200 fF at 18.4), the open
4C capacitor (200 fF) and 50 fF of wiring. The shaper is the ideal CR-RC^2 at tau = 0.88 us behind a 0.2 us rise
pole, which peaks at 1.98 us with 0.267 of the step. Each device runs at the current density of its drawn fingers,
with gm, gm_b, gds and cgs read at its own VDS. Its noise is read at the same density at VDS = 0.6 V and
VSB = 0, because the tables hold noise there only, and each line of the report says so.

## Referral by role

The signal current of an input device splits at its folding node between the cascode (gm + gmb) and the node's
own conductance g_fold, which holds the input device's gds and the degenerated sink's. Only alpha =
(gm + gmb)_casc / ((gm + gmb)_casc + g_fold) of it reaches the output, which is about 0.67 here, so a source that
enters at the output is referred by alpha times gm1 and one that enters at the folding node by gm1 alone.

| role | share of the device's drain noise, over gm1 |
|---|---|
| input | 1 |
| sink | 1/(1 + (gm + gmb) R), with R its degeneration |
| degeneration | 4kT/R times ((gm + gmb) R/(1 + (gm + gmb) R))^2, the sink's gm |
| cascode | g_fold/(gm + gmb) |
| load | 1/alpha |
| tail | common mode, through cgs_a onto the strip and through the mirror load's error omega C_mir/gm_load at omega = 1/tau |
| bias | none to first order (common mode) |

The reset is one Krummenacher unit of 200 pA in every setting, whose signal branch and leakage mirror each
carry half of it into the strip with full shot noise, so its line is 2q times the tail. The pole-zero replica
adds 2q times the reset's tail times Cf/Cz. The feedback switches (24 e-), the shaper (R1, Rz and the OTAs from
the architecture's split) and `vcsa` after its filter are estimates until their cells exist, and the report
marks them so.

## Budget of the present design

Both hand columns come from `bin/readoutsizer enc specs/csa.tcl --corner C` on the tables of `make tables`, and
the bench columns from `csa_noise` in `signoff run signoff/channel.toml` on the extracted cell with `vcsa` at
0.40 V. The CI test `tests/enc_noise.test` runs the same bench on the schematic at tt, which gives 199.9 e-
(input 157.9, sinks 45.1, degeneration 80.6, cascodes 41.8, loads 67.8, tail 12.1).

| group | hand tt | bench tt | ratio | hand tt_hot | bench tt_hot | ratio |
|---|---|---|---|---|---|---|
| input pair | 157.5 | 161 | 0.98 | 183.5 | 184 | 1.00 |
| sinks | 45.7 | 46 | 0.99 | 57.3 | 56 | 1.02 |
| degeneration | 80.4 | 83 | 0.97 | 94.1 | 94 | 1.00 |
| cascodes | 37.3 | 46 | 0.81 | 44.9 | 69 | 0.65 |
| loads | 66.1 | 71 | 0.93 | 78.6 | 87 | 0.90 |
| tail | 7.5 | 16 | 0.47 | 10.4 | 25 | 0.42 |
| amplifier alone | 197.9 | 206 | 0.96 | 232.6 | 242 | 0.96 |

The CI test holds every group within 15 percent of the bench at tt on the schematic and passes for all but the
tail, which is listed in `tests/misses.txt`. The hand model reads the tail and the cascodes low for the same
reason. It takes every device at the VDS of the spec's tt operating point and leaves out the folding node's
capacitance and the mirror's error above 1/tau, and at 85 C, with `vcsa` at its low end, the input pair's drain
comes close to its source, so g_fold and the share of everything behind it rise.

| term | tt (e- rms) | ff_hot (e- rms) |
|---|---|---|
| amplifier alone | 197.9 | 233.8 |
| reset transconductor | 53.4 | 53.4 |
| switches in series with the feedback capacitors (estimate) | 24.0 | 24.0 |
| pole-zero replica | 11.9 | 11.9 |
| shaper (estimate) | 60.7 | 63.1 |
| `vcsa` after its filter (estimate) | 16.9 | 18.7 |
| total | 216.1 | 250.1 |

ff_hot is the 85 C corner with the highest hand total (tt_hot 249.0, ss_hot 248.0 e-). With 100 pA of detector
leakage (2qI) the totals become 219.4 and 252.9 e-. The specification's row is 300 e- rms, and the extracted
amplifier alone already sits 27 e- above its hand line at ff_hot, so the margin for the channel is thinner than
the hand total suggests.

## Input pair sweep

`bin/readoutsizer enc specs/csa.tcl --corner ff_hot --currents 28e-6,30e-6,32e-6,34e-6,36e-6` sweeps gm/ID at every
table length for each current per side. The sinks carry the swept current plus the spec's 3 uA branch with the
same drop on their resistors, and the tail twice the current. The best row of each current, drawn in whole
fingers, is

| current (uA) | L (um) | fingers | gm/ID | amplifier alone (e-) | total (e-) |
|---|---|---|---|---|---|
| 28 | 0.5 | 168 | 16.5 | 251.8 | 267.0 |
| 30 | 0.5 | 168 | 16.4 | 245.2 | 260.8 |
| 32 | 0.5 | 168 | 16.3 | 239.1 | 255.1 |
| 34 | 0.5 | 176 | 16.3 | 233.8 | 250.1 |
| 36 | 0.5 | 168 | 16.2 | 228.9 | 245.6 |

The lowest ENC always comes with the largest current, so the current is a power choice. We take 34 uA, the
smallest current at which the extracted cell met our own 265 e- row at every corner (see the csa_amp design note,
section Noise), and the sweep's pick there, L = 0.5 um and 176 fingers, is the drawn pair. The sweep does not
check headroom. At tt_hot and ss_hot it prefers L = 0.35 um (208 and 216 fingers), whose best rows at 34 uA lie
4 e- under those of L = 0.5 um (246.2 against 250.2 e- at tt_hot). The pick follows the worst corner, and the
hand model already gives the shorter pair the larger cascode and load shares (65.4 and 87.4 against 43.2 and
77.3 e- at tt_hot), which the benches show growing further at ff_hot.

## Second simulation

`tests/enc_bench.test` runs an ngspice `.noise` of one pair device alone (L = 1 um, gm/ID 15.6, 20 uA, tt, biased at
the table point with its source AC grounded) through an ideal charge amplifier and an ideal CR-RC^2 built in the
deck, and divides the integrated output noise by the charge gain measured in the same deck. It gives 167.3 e-
against 167.5 e- from the tool's white and 1/f terms of that one device (ratio 0.9985). The same test checks the
bench's charge gain and the white ENC of a 1 kohm source against hand values. `tests/enc.test` holds every
role's referral against a hand calculation written in the test.
