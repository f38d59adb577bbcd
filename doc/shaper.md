# shaper design note

The shaper turns the CSA's output step into a CR-RC^2 pulse that peaks about 2 us after the charge. Stage 1
cancels the CSA's slow decay with a pole-zero network and differentiates the step, and stage 2 adds two equal
real poles. Both stages use one two-stage Miller OTA, `shaper_ota`, which `bin/readoutsizer size
specs/shaper_ota.tcl` sizes from the gm/ID tables. Every other device is drawn as `specs/shaper.tcl` gives it,
and `templates/shaper_template.tcl` writes the cell's template with one instance per resistor segment and
capacitor unit from the counts in `sizes/shaper.tcl`. The cell is flat, with each OTA's devices named after
its stage (`ota1_*`, `ota2_*`), so the layout can label every net.

| port | function |
|---|---|
| `in` | CSA output |
| `out` | shaper output, rests at `vsh` (0.35 V) |
| `vref_out` | the CSA's rest level, the replica's reference and Cz's parking level |
| `vs1` | stage 1's rest level (0.9 V) |
| `vs2` | stage 2's reference, `(vsh + G2 vs1)/(1 + G2)`, which puts the output at `vsh` |
| `fast` | fast start, active high |
| `pz1`, `pz2`, `pz4` | replica groups of 10, 20 and 40 units, from the gain decoder of `csa_feedback` |
| `kgate` | the reset's filtered mirror gate (`mirror_gate` of `csa_feedback`) |
| `vbk` | gate of the reset's 200 pA tail, shared by the replica's tail |
| `vbo` | gate of both OTAs' tails and output sinks |
| `trim0`, `trim1` | tau trim, set once per chip; 1 and 0 is the nominal code |
| `vdd`, `vss` | 1.2 V and ground |

## Signal path

The channel takes negative charge (electrons) only. Charge of the other sign drives the output down from its
0.35 V baseline, so 20 fC of it clips and fails the specification's gain row.

For negative charge the CSA output steps up by Q/Cf and decays with the reset's time constant tau_f (about 200
us at 18.4 mV/fC once the replica's mirror units load the reset's filter). Cz (4 pF) takes the step into stage
1's virtual ground, and the replica feeds a current gz (V_csa - vref_out) into the same node. With gz =
Cz/tau_f the two together deliver a clean charge step of Cz Q/Cf, so stage 1 (R1 parallel to C1) answers with
G1 Q/Cf exp(-t/t1), where G1 = Cz/C1 = 5 and t1 = R1 C1. Stage 1 rests at 0.9 V and swings down.

Stage 2 is an inverting pole (Ra in, Rc parallel to C2 in feedback, gain G2 = Rc/Ra = 3) followed by a passive
pole (Rp into Cp). The plan had a multiple-feedback stage here. We replaced it because the multiple-feedback
stage passes OTA2's noise, its output stage's included, to the output up to OTA2's bandwidth: in the first
schematic run OTA2's output sink alone gave 88 e- and its input pair 55 e-. Behind the passive pole the same
OTA gives about 20 e-, and the two poles are real and equal by construction rather than through a Q of 0.5.

| element | value |
|---|---|
| Cz, C1 | 20 and 4 units of 200 fF |
| R1 | 64 units of 15 kohm, 0.96 Mohm |
| Ra, Rc, C2 | 8 and 24 units (120 and 360 kohm), 10 units (2.0 pF) |
| Rp, Cp | 8 units (120 kohm), 30 units (6.0 pF) |
| t1, t2 = t3 | 0.768 us, 0.720 us |

The CSA's own rise is slower than the plan assumed. With Cz on its output the extracted CSA reaches half its
step after 0.29 us at tt, which is a single pole of 0.42 us, against 0.2 us in the plan (0.62 us at ff_hot,
where the CSA's loop gain is lowest). The first design, with the plan's poles of 0.88 us, peaked at 2.40 us at
tt and 2.69 us at ff_hot in schematic chain runs at 18.4 mV/fC. We therefore shortened the poles to 0.72 us and kept t1
a little longer than t2 and t3, which holds the peak factor near the CR-RC^2 value: `sizer/pulse.tcl` derives
1.934 us and 0.260 from `sizes/shaper.tcl` and the rise in `specs/csa.tcl`, and `tests/shaper_peak.test`
holds them against 2.0 us within 5 percent, 0.267 within 3 percent and an ngspice run of the ideal
transfer.

## Pole-zero replica

The replica is a scaled copy of the reset's Krummenacher unit. Its tail is Cz/Cf units of the reset's 200 pA
tail (10 units at 9.2 mV/fC, 20, 40 and 80 at the higher gains) on the same gate `vbk`. Its pair (PMOS
1.2/4 um, 20 fingers a side) compares `in` with `vref_out`, and its mirror units (NMOS 1.2/1 um, 10, 10, 20
and 40 fingers) sit on the reset's own filtered mirror gate. Sharing the gate makes the replica's current
follow the reset's exactly, filter included, in every setting and into large-signal slewing, and the
filter's own noise and its precharge error cancel at stage 1 instead of reaching the output.

Three details came from the first runs.

- An idle group's tail is steered to ground rather than switched off. A series switch, or a gate pulled to
  `vdd`, leaks about as much as a group carries at ff and 85 C (1.3 nA from a 10-unit group), which doubled
  the replica's current at 9.2 mV/fC.
- The pair's sources sit only 0.07 to 0.2 V above `vref_out` at ff and 85 C, below stage 1's 0.9 V, so the
  reference side returns its current to stage 1 through an NMOS and a PMOS mirror (1.2/4 um, two fingers).
  The mirror units' drains and the NMOS return mirror's drain sit behind cascodes with their gates on
  `vref_out`, which holds them near the strip's level, where the reset's own mirror drains. Without the
  cascodes the drain-induced barrier lowering of the 1 um devices in weak inversion made the replica 1.25 to
  1.47 times too strong.
- While `fast` is high every group runs, so the return mirrors charge from power-down at the largest current
  (8 nA a side) inside the fast window. At the fast edge the unused groups are steered away.

While `fast` is high Cz's input plate is parked on `vref_out` and the replica's sense input sees `vref_out`,
and `csa_feedback` bypasses the shared filter. Both release on the fast edge (design review DR-11).

The replica's mirror units add about 80 gate units to the reset's filter node, which lowers the filter's
corner and lengthens the reset's time constant at 18.4 mV/fC from about 93 us to about 200 us. The CSA's own
benches run `csa_feedback` without that load.

## OTA

| device | role | W/L (um) x fingers | ID (uA) |
|---|---|---|---|
| input_p, input_n | NMOS input pair | 4/1 x 10 | 2.5 |
| mirror_a, mirror_b | PMOS mirror load | 4/2 x 5 | 2.5 |
| ota_tail | NMOS tail | 4/2 x 5 | 5 |
| drive | PMOS output | 4/2 x 8 | 4 |
| sink | NMOS output sink | 4/2 x 4 | 4 |

The input pair runs in weak inversion (gm/ID 25) because it takes most of the OTA's noise. The mirror load
stays near moderate inversion, where its VSG of 0.52 V leaves the input pair about 0.2 V of VDS with the
inputs at 0.9 V. Each OTA draws 9 uA, against about 5 uA in the plan: the extra current goes into the input
pair for OTA1's noise, which kept the shaper's line under 80 e- at 85 C, and the output stage must sink the
3.2 uA that stage 1 needs at 30 fC.
`bin/readoutsizer verify shaper_ota` at tt gives every device's gm and ID within 7 percent of ngspice
(`tests/verify.test`). Stage 1 compensates with one 200 fF unit and stage 2 with three, each behind one
resistor unit.

## Tau trim

Every shaping resistor is a string of one unit. With `trim0` high and `trim1` low it has its nominal count,
`trim0` low shorts one eighth of it and `trim1` high adds a quarter, so the codes give 0.875, 1, 1.125 and
1.25 of the nominal tau. The trim is meant for the res and cap crossings, which the CI run does not cover.
At ff and 85 C with res and cap high the chain fails the peaking row at 18.4 mV/fC even with the shortest
code, and it fails the gain row with `vcsa` at the low end of its window because the high MIM corner raises
Cf, which no code corrects (`bench:crossings`).

## Layout

`layout/shaper.tcl` draws the cell flat, on the shared procedures of `layout/draw.tcl` that `csa_feedback`
also uses, inside a p+ tap ring on `vss`. The MIM units sit in one array at the bottom, 12 to a row in six
rows with a ring of dummies, and the rows of resistors, NMOS and PMOS devices above it. Cz and C1 fill the top
two rows of the array with C1's four units in the middle columns of both rows, so the two share a centroid and
stage 1's gain depends on their ratio only. Each resistor string between two nets is one call of the PDK's
`res_high_po_0p35` generator with `nx` set to its segment count, and the segments are joined in series on
metal1. The devices on `sum1`, `sum2` and `kgate` are placed first, so those nets stay short. Every net has a
track of its own and a label, so the extracted netlist keeps the schematic's names.

## Figures

These figures come from `signoff run signoff/channel.toml` at the commit that landed the shaper, the run that
`.ci/run` makes, on the extracted `csa_amp`, `csa_feedback` and `shaper`. The chain benches hold `vcsa` at
0.40 V, the bias lines and references are ideal, and the tau
trim is at its nominal code.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|---|---|
| peak at 18.4, 20 fC (us) | 2.05 | 1.95 | 2.20 | 1.96 | 2.12 | 1.99 | 2.37 | 1.5 to 2.5 |
| gain 9.2 (mV/fC) | 9.56 | 9.48 | 9.49 | 9.26 | 9.47 | 9.60 | 9.31 |  |
| gain 18.4 (mV/fC) | 18.00 | 18.14 | 17.58 | 17.62 | 17.70 | 18.30 | 16.80 | 14.72 to 22.08 |
| gain 36.8 (mV/fC) | 31.0 | 31.8 | 29.5 | 30.7 | 30.0 | 32.0 | 27.1 |  |
| gain 73.6 (mV/fC) | 47.2 | 49.7 | 44.0 | 47.1 | 44.5 | 49.9 | 39.0 |  |
| stage 1 lowest, 30 fC (V) | 0.543 | 0.524 | 0.568 | 0.533 | 0.558 | 0.525 | 0.598 | at least 0.15 |
| baseline after 20 us, 9.2 (mV) | 0.80 | 0.79 | 0.90 | 0.81 | 0.93 | 0.87 | 0.85 | at most 2 |
| baseline after 20 us, 18.4 (mV) | 0.31 | 0.39 | 0.13 | 0.50 | 0.22 | 0.30 | 0.09 | at most 2 |
| baseline after 20 us, 36.8 (mV) | 0.33 | 0.06 | 0.83 | 0.40 | 0.64 | 0.02 | 1.08 | at most 2 |
| baseline after 20 us, 73.6 (mV) | 1.09 | 0.36 | 2.49 | 0.82 | 0.80 | 0.61 | 3.32 | at most 2 |
| shaper's line, 18.4 (e-) | 66.9 | 56.8 | 76.3 | 57.9 | 76.7 | 56.0 | 78.1 | at most 80 |
| R1 / OTA1 / stage 2 / OTA2 (e-) | 45.2 / 39.1 / 23.2 / 19.1 | 39.6 / 31.7 / 20.3 / 15.7 | 50.5 / 45.8 / 25.9 / 22.6 | 40.6 / 31.7 / 20.8 / 16.5 | 50.0 / 46.8 / 25.7 / 23.0 | 39.3 / 30.8 / 20.2 / 15.1 | 52.8 / 45.3 / 27.2 / 23.0 | |
| pole-zero replica (e-) | 18.5 | 16.1 | 20.3 | 15.7 | 19.2 | 16.8 | 22.6 |  |
| CSA and shaper, 18.4 (e-) | 223.0 | 191.1 | 252.6 | 189.1 | 253.8 | 189.1 | 261.9 |  |
| CSA phase margin with Cz, 9.2, vcsa 0.40 / 0.50 (deg) | 79.0 / 78.9 | 78.8 / 79.1 | 79.6 / 79.0 | 70.4 / 71.8 | 78.6 / 78.5 | 80.0 / 80.0 | 82.0 / 79.8 | at least 45 |

The peaking row is met at 18.4 mV/fC, where the chain benches measure it. In runs outside signoff with a
charge that gives about 370 mV at the output (10 fC at 36.8 mV/fC, 5 fC at 73.6 mV/fC) the peak comes later
than 2.5 us at 73.6 mV/fC at every corner and at 36.8 mV/fC at tt_hot and ff_hot, so the row fails there. In
those settings the CSA's own rise approaches the shaping time.

The hand figures beside them: `sizer/pulse.tcl` gives a peak at 1.934 us with a factor of 0.260 from the sizes
file and the CSA's rise, and `readoutsizer enc` gives the shaper's line as 65.2 e- at tt and 72.3 e- at
ff_hot, the replica's as 20.4 and 20.9 e-, and the whole budget as 211.1 and 244.4 e-. The chain's total has
no line for the bias cell and a measured one for the switches, which the budget holds at 24 e-.

At 73.6 mV/fC the baseline 20 us after the charge is 2.49 mV at tt_hot and 3.32 mV at ff_hot. There the
reset's time constant is the shortest of the four settings, so a given mismatch between replica and reset
leaves the largest tail. Cascoding the copied drains, lengthening the return mirrors and steering the idle
groups brought the other three settings under 1.1 mV at every corner but left 73.6 over 2 mV at two 85 C
corners. The figure at 73.6 also moved by up to 1.3 mV between runs whose operating points were found by
different gmin stepping, which suggests that its transient does not start from a settled state at every
corner. The cause is not settled, and the row `chain_baseline_73p6` is on `signoff/pending`.

The built CSA and shaper fail the specification's start-up row. `chain_startup` switches the bias on at t = 0,
holds `fast` high for 4 us with the strip at 0 V and ends at 30 us, which is too early to see it. Run for 200
us, the same bench with `vcsa` at 0.50 V comes inside 2 mV of its final value, leaves the band again after 30
us and returns to it for good only long after the row's 20 us, at tt, ss_hot and ff_cold. The replica's common
source node `pz_source`, which its nA tails feed, is still far below its final level at the fast edge and
charges for tens of microseconds, and the output drifts with it. With the bias lines ramped over 1 us and
`fast` held for 5 us after that, the output settles later than 20 us at both ends of the `vcsa` window at most
corners. With the shaper's schematic in place of its layout the same start-up settles within 20 us. We have
therefore withdrawn the start-up figures of the 30 us bench. Its two rows read the first 30 us only, so
`chain_startup_high` passes in `signoff run` without start-up being met, and `chain_startup_low` fails at
ff_hot, where 2.7 mV is left at 30 us because the CSA itself is 150 mV from its operating point after the fast
edge (the CSA's own row `csa_startup_residual_low`). Both failures are on `signoff/pending`
(`channel:spec:startup`, `channel:spec:chain_startup_low`).