# ENC study of the CSA input pair

The tool's hand ENC (`sizer/enc.tcl`) takes every line of the noise budget from the gm/ID tables and the
spec file's `enc` section. The strip node holds the 5 pF detector, the pair device's cgg, Cf (200 fF at
18.4), the open 4C capacitor (200 fF) and 50 fF of wiring. The shaper is the ideal CR-RC^2 at tau = 0.88 us
behind a 0.2 us rise pole, which peaks at 1.98 us with 0.267 of the step. The pair's noise is doubled in
power for its second member, and the sinks are referred to the input through the pair's gm.

## Budget of the present design

The pair is `pfet_01v8_lvt` at L = 1 um, 48 fingers of 4 um per side, 20 uA (gm/ID 15.7 at tt). Both
columns come from `bin/readoutsizer enc specs/csa.tcl`, the second with `--corner tt_hot` after
`bin/readoutsizer tables --corners tt_hot` (CI builds the tt tables only).

| term | tt, 27 C (e- rms) | tt_hot, 85 C (e- rms) | plan at 85 C (e- rms) |
|---|---|---|---|
| input pair, white | 207.8 | 244.8 | 175 |
| input pair, 1/f | 95.8 | 99.0 | 95 |
| NMOS sinks | 348.5 | 401.5 | 110 |
| reset units of the closed branches | 38.4 | 41.9 | 40 |
| R1, stage 2 and shaper OTAs (estimate) | 144.0 | 155.0 | 70 |
| `vcsa` after its filter (estimate) | 16.2 | 17.8 | 10 |
| total | 443.1 | 507.0 | 250 |

The specification's row is 300 e- rms, so the present design misses it by a wide margin at both
temperatures. With 100 pA of detector leakage (2qI) the totals become 444.7 and 508.4 e-. The shaper and
`vcsa` lines are estimates until those cells exist (R1 and Rz as 4kT/R at the stage 1 input, 45 nV/rtHz per
OTA, the filter and generator as 4kT/R), and the output of the command says so.

Two lines are far above the plan's figures.

- The NMOS sinks. The `nfet_01v8_lvt` model's thermal noise (it carries tnoib and lintnoi) gives about
  2.7 times 4kT (2/3) gm at the sinks' bias, and the sinks' gm (306 uS) is about the pair's (314 uS), so
  referred through the pair they outweigh it. The plan's 110 e- assumed long-channel noise and a lower sink gm.
- R1. Its noise current at the stage 1 input reaches the strip scaled by Cf/Cz = 0.2, so the 1.76 Mohm
  resistor looks like about 44 Mohm on the strip, noisier than the 500 Mohm reset.

## Input pair sweep

The same command sweeps the pair's gm/ID at 20 uA per side for every length that has a table and keeps
the rest of the budget. It picks the lowest total.

| corner | pick | ENC (e- rms) | present design (e- rms) |
|---|---|---|---|
| tt | gm/ID 20.5, L = 0.35 um, 800 um (200 fingers) | 356.1 | 443.1 |
| tt_hot | gm/ID 17.9, L = 0.35 um, 672 um (168 fingers) | 418.1 | 507.0 |

The minimum is flat, and L = 0.5 um lies close behind (383.6 e- at gm/ID 19 at tt).

## Decision: the pair stays at L = 1 um for now

We do not move the pair in this round, for two reasons.

1. The best pair alone still leaves 418 e- at 85 C against the 300 e- row. The sinks (270 to 400 e- for
   every pair in the sweep) and R1 have to come down first, and the pair's optimum moves with them, because
   the sinks are referred through the pair's gm.
2. The picked device cannot be biased by the planned `vcsa` replica. At ff_hot a `pfet_01v8_lvt` finger of
   L = 0.35 um already carries 0.12 uA/um at VSG = 0 (`bin/readoutsizer lookup --device pfet_01v8_lvt
   --length 0.35 --corner ff_hot --vgs 0 --vds 0.75 id_w`), four times the 0.030 uA/um that 20 uA in
   168 fingers needs, so the pair would run with its gates above its source. The L = 1 um pair needs
   0.104 uA/um and reaches it at VSG = 0.25 V there. The present headroom rows leave only a few mV of room
   across the corners (see the csa_amp sizing note, section Bench figures on the extracted layout).

To meet the row, the sinks need a lower gm at their 25 uA (a lower gm/ID, which costs headroom the CSA does
not have at ss_cold, or a degenerated sink), and the shaper needs a larger R1 against Cz. Both belong to
later work on the channel, and `channel:spec:enc_5pf` stays in `signoff/pending` with these figures.

## Second simulation

`tests/enc_bench.test` runs an ngspice `.noise` of the pair device alone (L = 1 um, gm/ID 15.6, 20 uA, tt,
biased at the table point with its source AC grounded) through an ideal charge amplifier and an ideal
CR-RC^2 built in the deck, and divides the integrated output noise by the charge gain measured in the same
deck. It gives 167.3 e- against 167.5 e- from the tool's white and 1/f terms of that one device (ratio
0.9985, inside the factor of 1.5 that the hand ENC must hold). The same test checks the bench's charge gain
and the white ENC of a 1 kohm source against hand values.
