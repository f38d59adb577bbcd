# csa_feedback design note

`csa_feedback` closes the CSA around `csa_amp`. It holds the four switched feedback capacitors, the
Krummenacher reset with its leakage mirror, the fast-start switch and the gain decoder. The two cells are
kept apart so that the loop-gain bench can break the loop between them, and every bench of the CSA connects
the extracted `csa_amp` and `csa_feedback` in the deck. Every device is drawn as the spec file gives it
(`specs/csa_feedback.tcl`), because the tool's tables hold 4 um fingers only, and `bin/readoutsizer size`
writes `sizes/csa_feedback.tcl` with the MIM unit's side for C = 50 fF.

| port | function |
|---|---|
| `in` | strip, bottom plates of the feedback capacitors |
| `out` | CSA output, from `csa_amp` |
| `vref_out` | rest level of the output, and the parking level of open capacitors |
| `fast` | fast start, active high, rail to rail |
| `g1`, `g0` | gain select |
| `vbk` | gate of the reset's PMOS tail (200 pA), from a bench replica until the bias cell exists |
| `pz1`, `pz2`, `pz4` | extra unit counts of the pole-zero replica in the shaper |
| `mirror_gate` | the leakage mirror's filtered gate, which the shaper's replica mirror shares |
| `vdd`, `vss` | 1.2 V and ground |

## Gain settings

Each capacitor has a series transmission gate to `out` and a parking gate to `vref_out`, so an open capacitor
sits on a defined level and is never left floating. Capacitor 1 is closed in every setting. The decoder is
static CMOS, and `pz1`, `pz2` and `pz4` add 1, 2 and 4 units to the pole-zero replica's base unit, so its
tail goes as 1/Cf. `tests/decoder.test` runs the schematic at every setting with `fast` low and high and
checks each gate at a rail, each plate on `out` or `vref_out`, and the replica count.

| g1 g0 | gain (mV/fC) | closed capacitors | Cf | replica units |
|---|---|---|---|---|
| 00 | 9.2 | 1, 2, 3, 4 | 8C = 400 fF | 1 |
| 01 | 18.4 | 1, 2, 3 | 4C = 200 fF | 2 |
| 10 | 36.8 | 1, 2 | 2C = 100 fF | 4 |
| 11 | 73.6 | 1 | C = 50 fF | 8 |

While `fast` is high every series gate is open and every plate is parked, so each capacitor charges to
`vref_out - vcsa`. When `fast` falls, two inverters at L = 2 um delay the series gates by a few nanoseconds,
so the fast-start switch is open before any capacitor reaches `out`. Without that delay the two overlapped
and the capacitors lost their charge through the switch.

## Reset

The reset pair (PMOS, 1.2/4 um) compares `out` with `vref_out` on a 200 pA tail (1.2/8 um). The branch of the
`vref_out` side feeds the strip, and the branch of the `out` side feeds an NMOS diode (1.2/1 um) whose voltage
reaches the mirror through a filter device (1.2/20 um, its gate on a two-diode stack at the tail current) and
two 50 fF MIM units. The mirror returns the other half of the tail to the strip, so the output rests at
`vref_out` whatever the detector's leakage, as long as the leakage stays under the tail. The filter corner is
about 5 kHz at tt, so the diode's and the sensing device's noise is well under the mirror's own at the
shaper's 2 us.

While `fast` is high the sensing gate sees `vref_out`, and a replica of the tail, the pair and the diode
(16, 32 and 32 units of the same devices) precharges the mirror's gate, which the 100 pA branch alone would
reach only after tens of microseconds. A 100 pA diode of the smallest drawable size still needs several
microseconds to charge its own gate, and a replica built of the same units is no faster. So at the rising
edge of `fast` a short pulse lifts the replica node to about 0.4 V, and the replica then settles onto the
diode voltage from above, which is faster than charging it from below. The start-up bench prints what is
left at the fast edge as `mirror_edge_mv`.

In the channel the shaper's replica mirror units (80 gate units of 1.2/1 um) hang on `mirror_gate`, which
lowers the filter's corner and lengthens the reset's time constant. The benches of this note run
`csa_feedback` without that load, and the chain benches of the shaper design note run it with the load.

## Fast start

The fast-start switch is an NMOS of 2 x 2 um at L = 0.35 um from `out` to `in`, driven through two inverters of
its own from `fast`, so the planted fault that cuts its gate net leaves everything else working. It is small
to keep its channel charge, most of which lands on the strip when it opens, near 1 fC. In fast mode the CSA is
a follower of `vcsa` onto the strip, and the loop-gain bench checks that follower's phase margin.

The follower puts `out` at `vcsa`. With `vcsa` at 0.50 V the output cascode keeps about 20 mV above VDSAT
and the follower's loop gain is 34 to 56 dB, so the strip lands within 1.3 mV of `vcsa`. With `vcsa` at 0.40 V
the cascode is in triode, because the folding nodes rest near 0.41 V for the sinks' degeneration, and the
loop gain falls to 22 to 33 dB. The strip then sits 0.8 to 7.2 mV above `vcsa` at the fast edge. When the loop
closes through Cf, the strip moves to its closed-loop level and 5 pF times that error lands on Cf, about
25 mV per mV at 18.4. That, not the switches' charge, sets the start-up residual at the low end of the window.

Three designs were simulated for the low end, on the schematic at tt with `vcsa` at 0.40 V. The drawn cell
gives 2.5 mV at the strip and 64 mV of residual. Cascodes four times wider give 2.1 and 50 mV. A cascode bias
at 1.5 times the degeneration drop in place of 1.75 gives 0.95 and 15 mV, but leaves the sinks about 23 mV
above VDSAT against our own 50 mV rows. The mend belongs to the bias cell, which can hold `vcsa` near the top
of its window, or to an amplifier whose output range reaches 0.4 V.

## Layout

The cell is 83 x 176 um (14,703 um^2). The MIM units sit in a 6 x 5 array with 20 dummies (both plates on
`vss`, which LVS drops) inside a metal3 ring on `vss`. The units are drawn by the PDK's generator with the top
plate's contact covering a tenth of the plate (`ccov 10`). Magic counts metal4 over the capm plate as coupling
to the metal3 bottom plate, which put about 3.7 fF beside every 50 fF unit at full coverage (7 percent of Cf)
and 1.0 to 1.2 fF at a tenth. `in` and `out` run on opposite sides of every row and band, so the extracted
capacitance between them is 0.74 fF, of which about 0.46 fF is the fast-start switch's own strips. The
capacitance bench measures 51.2 fF from `out` to the strip at 73.6 at every corner, so the parasitic
feedback beside the unit is about 1.1 fF against the 2 fF limit. `mirror_gate` is a port, because the
shaper's pole-zero replica shares it, so the start-up bench can probe it under the layout fault too.

## Figures

`signoff run signoff/channel.toml` runs every bench below on the extracted `csa_amp` and `csa_feedback` at
the seven corners, with `vcsa` at 0.40 and then 0.50 V in each cell of the tables (low end first). The tables
come from the signoff run inside `.ci/run` on a clean clone of commit 3ef3e56, read from its run logs.

### Gain

`benches/csa_gain.sp` puts a charge of 40, 20, 10 and 5 fC on the 5 pF strip at 9.2, 18.4, 36.8 and 73.6 mV/fC,
so every step is 100 mV for the nominal unit, and reads the step 0.5 us later. The ratio is the step over
Q/Cf with C = 50 fF. The reset's time constant is Cf over its small-signal conductance, from the 45 degree
point of the CSA's transimpedance, and `rest_mv` is the output's rest level above `vref_out`. With 100 pA of
detector leakage drawn from the strip, `rest_leak_mv` is the new rest level, `leak_ratio` the step over the
step without leakage, and `top_margin_mv` the room left under `vref_out + 0.35 V` at the top of the step.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| step_ratio_9p2 | 0.954 / 0.954 | 0.954 / 0.954 | 0.951 / 0.954 | 0.954 / 0.953 | 0.954 / 0.955 | 0.953 / 0.954 | 0.940 / 0.949 |
| step_ratio_18p4 | 0.941 / 0.943 | 0.942 / 0.942 | 0.934 / 0.938 | 0.942 / 0.940 | 0.939 / 0.941 | 0.941 / 0.942 | 0.924 / 0.932 |
| step_ratio_36p8 | 0.906 / 0.909 | 0.907 / 0.908 | 0.903 / 0.907 | 0.908 / 0.904 | 0.908 / 0.910 | 0.905 / 0.907 | 0.884 / 0.902 |
| step_ratio_73p6 | 0.847 / 0.851 | 0.846 / 0.847 | 0.831 / 0.844 | 0.847 / 0.840 | 0.846 / 0.851 | 0.842 / 0.846 | 0.776 / 0.825 |
| rest_mv_18p4 | 5.597 / 8.271 | 2.686 / 5.460 | 7.577 / 10.354 | 1.909 / 4.670 | 6.130 / 8.829 | 3.486 / 6.312 | 10.147 / 13.212 |
| tau_us_9p2 | 155.233 / 152.871 | 136.578 / 134.012 | 179.030 / 176.402 | 138.506 / 135.965 | 179.547 / 177.106 | 136.175 / 133.513 | 180.971 / 177.747 |
| tau_us_18p4 | 93.722 / 92.731 | 80.589 / 79.622 | 108.634 / 107.341 | 81.259 / 80.435 | 108.573 / 107.475 | 80.812 / 79.768 | 109.760 / 107.622 |
| tau_us_36p8 | 58.743 / 58.259 | 49.735 / 49.276 | 68.606 / 67.787 | 50.013 / 49.737 | 68.151 / 67.590 | 50.190 / 49.609 | 70.085 / 68.213 |
| tau_us_73p6 | 36.791 / 36.527 | 30.938 / 30.756 | 43.378 / 42.722 | 31.042 / 31.078 | 42.676 / 42.352 | 31.373 / 31.073 | 45.440 / 43.526 |
| rest_leak_mv_18p4 | 47.648 / 49.806 | 40.665 / 42.842 | 56.207 / 58.555 | 40.851 / 43.023 | 54.369 / 56.553 | 41.107 / 43.331 | 62.062 / 64.962 |
| leak_ratio_9p2 | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 1.000 | 1.000 / 0.999 | 1.000 / 1.000 | 1.000 / 1.000 | 1.001 / 1.000 |
| leak_ratio_73p6 | 0.999 / 0.999 | 0.998 / 0.998 | 1.002 / 1.001 | 0.998 / 0.996 | 1.000 / 0.999 | 0.999 / 0.999 | 1.007 / 1.003 |
| top_margin_mv_9p2 | 197.061 / 194.569 | 204.223 / 202.277 | 189.204 / 186.061 | 202.625 / 201.669 | 189.982 / 187.495 | 204.300 / 201.888 | 185.802 / 180.736 |

Every step is low by more than our own 5 percent at 18.4, and at 9.2 only at ff_hot. Two causes add up. The
loop gain at 9.2 is 30 to 35 dB at 10 kHz (next table), so the step at 18.4, where the feedback factor is half,
loses 3 to 6 percent to the amplifier's finite gain, and the step at 73.6 is 15 to 22 percent low. The
switches and wiring add 2.2 percent to Cf (capacitance table below), and the reset's decay takes 0.3 to 1.6
percent in the 0.5 us. The feedback cell
itself holds its capacitors within 2.2 percent of 8C, 4C, 2C and C at every corner. The mend is the
amplifier's gain, which our 70 dB stretch row asks for. With 100 pA of leakage the step is within 0.7 percent
of the one without it in every setting, and the output rests 41 to 65 mV higher with at least 180 mV of room
left at the top of a 100 mV step (design review R2-1).

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| feedback_ff_9p2 | 411.53 | 411.43 | 411.61 | 411.11 | 411.61 | 411.44 | 411.60 |
| feedback_ff_18p4 | 204.41 | 204.32 | 204.49 | 204.26 | 204.49 | 204.32 | 204.48 |
| feedback_ff_36p8 | 102.34 | 102.25 | 102.42 | 102.24 | 102.42 | 102.25 | 102.41 |
| feedback_ff_73p6 | 51.27 | 51.18 | 51.35 | 51.17 | 51.35 | 51.18 | 51.34 |

### Loop gain

`benches/loopgain.sp` breaks the loop between the amplifier's output and `out` with a Middlebrook probe at 9.2,
where the feedback factor is the largest, and once more with `fast` high, where the CSA drives the strip
through the fast-start switch. `midband_loop_db` is the loop gain at 10 kHz.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| midband_loop_db | 34.6 / 35.0 | 34.9 / 35.0 | 33.1 / 34.1 | 35.0 / 34.5 | 34.4 / 34.8 | 34.5 / 34.8 | 30.0 / 32.5 |
| ugf_mhz | 3.6 / 3.8 | 4.5 / 4.7 | 2.9 / 3.1 | 4.4 / 4.7 | 3.2 / 3.3 | 4.2 / 4.4 | 2.4 / 2.8 |
| pm_deg | 61.3 / 60.8 | 59.3 / 59.5 | 62.8 / 61.7 | 50.8 / 52.5 | 60.6 / 60.2 | 61.9 / 61.7 | 66.2 / 63.6 |
| fast_dc_loop_db | 27.3 / 46.8 | 30.1 / 53.6 | 24.5 / 38.9 | 33.1 / 55.6 | 26.5 / 43.7 | 27.6 / 50.0 | 21.9 / 33.5 |
| fast_ugf_mhz | 5.6 / 5.8 | 7.0 / 7.4 | 4.6 / 4.8 | 7.4 / 8.0 | 4.9 / 5.1 | 6.7 / 6.9 | 4.0 / 4.4 |
| fast_pm_deg | 63.4 / 55.6 | 60.8 / 53.6 | 66.5 / 57.7 | 58.9 / 51.9 | 63.1 / 54.9 | 63.6 / 55.8 | 71.3 / 61.2 |

Both phase margins hold 45 degrees at every corner (worst 50.8 degrees at ss_cold in charge mode, 51.9 in fast
mode). The loop gain at 1 Hz is about 90 dB in charge mode, where the reset closes the loop at DC.

### Start-up

`benches/csa_startup.sp` brings the bias up at t = 0 with the strip at 0 V, holds `fast` high for 4 us at 18.4
and compares with the powered operating point of the same deck. `strip_edge_mv` is the strip's distance from
`vcsa` at the fast edge, `residual_2us_mv` the output's distance from its operating point 2 us later, and
`mirror_edge_mv` the leakage mirror's gate against its operating point at the edge.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| strip_edge_mv | 2.5 / 0.3 | 1.4 / 0.1 | 4.3 / 0.7 | 0.8 / 0.0 | 3.0 / 0.4 | 2.2 / 0.3 | 7.2 / 1.2 |
| residual_2us_mv | 70.5 / 0.5 | 34.0 / 5.0 | 120.0 / 7.6 | 18.2 / 4.2 | 82.9 / 1.3 | 58.8 / 2.7 | 166.0 / 21.8 |
| mirror_edge_mv | 10.1 / 11.0 | 2.0 / 2.8 | 20.6 / 21.6 | 2.3 / 3.2 | 20.2 / 21.2 | 1.9 / 2.7 | 20.7 / 21.6 |

With `vcsa` at 0.50 V both rows hold apart from the residual at ff_hot (21.8 mV against 20 mV). With `vcsa` at
0.40 V they miss at most corners, for the reason given under Fast start. The mirror's gate is within 3.2 mV at
-40 C and 10 to 22 mV high at 27 and 85 C, where the replica is still settling from its lift. A gate 20 mV
high sinks some 60 to 80 pA too much, which the reset carries as it would carry leakage, with the output
higher, until the filter has settled the gate. On the strip that is a slow error the shaper's pole-zero
network must absorb, and the channel's start-up bench will show it.

### Noise

`benches/csa_feedback_noise.sp` runs `.noise` of the CSA with the real feedback cell at 18.4 through the same
ideal CR-RC^2 as the amplifier's own noise bench, with noiseless bias lines and references, and
`benches/csa_noise_shares.tcl` groups every extracted device. `enc_e` is the CSA without the shaper.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| enc_e | 216.0 / 216.1 | 182.4 / 183.8 | 251.2 / 249.1 | 184.5 / 189.1 | 248.1 / 248.5 | 182.5 / 183.0 | 269.3 / 253.7 |
| enc_reset_e | 64.0 / 64.7 | 60.5 / 61.4 | 65.3 / 65.9 | 59.8 / 60.7 | 64.9 / 65.4 | 60.9 / 61.9 | 66.0 / 66.6 |
| enc_switches_e | 12.7 / 12.6 | 14.2 / 14.1 | 12.3 / 12.3 | 26.0 / 25.7 | 15.1 / 15.1 | 10.3 / 10.3 | 10.4 / 10.5 |
| enc_input_e | 161.5 / 162.4 | 136.0 / 136.3 | 184.0 / 186.2 | 136.2 / 137.5 | 185.2 / 186.9 | 136.1 / 136.4 | 182.6 / 184.9 |

The reset's share is 59.8 to 66.6 e-, over the budget's 62 e- at 27 and 85 C. Its hand line is 2q times the
tail, 53.4 e-, and most of the difference is the kit's NMOS mirror, which shows about twice its shot noise at
100 pA in the model. The switches' share is 10.3
to 26.0 e- against 24 e-. Most of it is the parking switch of the open capacitor, whose noise reaches the
strip through that capacitor. At ss_cold its gates barely conduct at `vref_out`, which is why the parking
switches are four fingers wide.
