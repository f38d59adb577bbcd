# ReadoutSizer

```
make          # gm/ID tables, sizing, netlists, layouts and the sign-off run on the default specs
make check    # everything CI runs: the tt tables, the build, signoff run, the open items and every test
```

ReadoutSizer is a gm/ID sizing tool in Tcl 8.6 for duty-cycled strip-detector readout on SKY130, and the
readout circuits that it sizes: a charge-sensitive channel (CSA, CR-RC^2 shaper at 2 us, bias, power-down
and fast start) and its peak digitizer. Every channel is powered up for an exposure window and switched off
in between. The channel takes negative charge (electrons) only, which steps the CSA output up. Charge of the
other sign (the other side of a double-sided strip detector) drives the shaper output down from its 0.35 V
baseline, so 20 fC of it clips and fails the specification's gain row.

## The flow

`bin/readoutsizer tables` sweeps one finger (W = 4 um, the finger width that every layout draws) of
`nfet_01v8_lvt` and `pfet_01v8_lvt` in ngspice at each corner of the specification and each length, and writes
gm/ID tables under `build/tables/`. At every corner it also measures `res_high_po` of 0.35 um width at lengths
from 1 to 200 um and writes a resistor table, which gives R against L. `bin/readoutsizer lookup` reads any
column of them at a bias or at a gm/ID, for example

```
bin/readoutsizer lookup --device pfet_01v8_lvt --length 0.5 --corner tt --gm-id 15 --vds 0.6 id_w
```

A spec file (`specs/csa.tcl`) gives each device of an amplifier its role, type, length, gm/ID or current
density, current and VDS, and each resistor its role, the device it degenerates and the ohms of one unit.
`bin/readoutsizer size specs/csa.tcl` looks every device up in the tables, rounds its width to whole 4 um
fingers, prints W, fingers, VGS, VDSAT, gm, gds, cgg and ft, draws each resistor unit at the length that the
resistor table gives for its ohms, and writes the sizes file with its predictions.
`bin/readoutsizer verify csa_amp` then simulates the cell's operating point and prints predicted against
simulated gm, ID and ft with the error in percent, and VDS minus VDSAT of every device (`--corner all` at all
seven corners). `bin/readoutsizer enc specs/csa.tcl` gives every device and resistor a line of hand ENC,
referred to the strip by its role, adds the channel's other lines of the noise budget, and sweeps the input
pair's gm/ID, length and (with `--currents`) current per side.

A spec file can also draw a device at a fixed width, finger count and length (the logic, switches and the
reset's narrow subthreshold devices of `specs/csa_feedback.tcl`, which the 4 um tables cannot size), make a
replica as a whole multiple of another device's fingers, and give each MIM capacitor unit its capacitance, for
which the tool writes the square side that the kit's `cap_mim_m3_1` model gives at tt. A capacitor or resistor
entry may carry a count of units, and a resistor needs to name a device only when it degenerates one.

The sizes file (`sizes/NAME.tcl`, a Tcl dict of every device) feeds both views of a cell. `bin/readoutsizer
netlist NAME` fills `templates/NAME.spice` into the schematic `cells/NAME.spice`, and the Magic generator
`layout/NAME.tcl` draws the layout from the same dict with the PDK's device generators, so the two views can
never disagree on a device. `signoff run signoff/channel.toml` then runs DRC, LVS and extraction on the layout
and our benches (`benches/*.sp`) on the extracted netlist at every corner of the specification.
`benches/csa_noise_shares.tcl` runs after each noise run and sorts the extracted devices' noise into groups.
Benches of the CSA with its feedback network take fields from both cells' sizes files
(`bin/readoutsizer fill TEMPLATE sizes/csa_amp.tcl sizes/csa_feedback.tcl OUT`), and the chain benches of the
CSA with the shaper from four. The shaper's template is itself written by `templates/shaper_template.tcl`,
because it has one instance for each of its 132 resistor segments and 68 capacitor units, whose counts are in
`sizes/shaper.tcl`. Bench templates share their bias blocks
through lines of the form `${fragment fragments/amp_bias.sp}`, which the filler replaces by that file of
`templates/fragments/`. The planted faults of
`signoff/channel.toml` are patches in `tests/faults/`, each marked as a deliberate test bug, which signoff
applies to a copy of the project.

Generated files that are committed (`sizes/*.tcl`, `cells/*.spice`, `benches/*.sp` apart from the share
script, and `templates/shaper.spice`) carry a line that names their generator. `make sizes netlists` remakes them, and
`make check` fails when a committed one is stale. Everything built goes to `build/`, which is not committed.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, `signoff/pending`, which `make check` prints. While that list
holds a row, no release is cut.

## What is built so far

| part | state |
|---|---|
| `csa_amp`, the CSA's folded-cascode amplifier | redesigned for noise (degenerated sinks, pair n-well on `vdd`, bias lines as ports), sized by the tool from `specs/csa.tcl`, laid out, passing signoff's DRC, LVS and extraction; open-loop and noise benches at all seven corners and both ends of the `vcsa` window (csa_amp design note) |
| gm/ID and resistor tables, lookup | built, tested on the tt tables in CI (`make tables` builds all seven corners, `make bench-tables` times them) |
| sizing from spec files, the predicted against simulated report | built; CI checks gm and ID of every `csa_amp` device within 10 percent at tt |
| hand ENC and the input pair sweep | built; every device has its line, and the hand total is 250 e- at ff_hot against the 300 e- row (ENC study of the CSA input pair) |
| `csa_feedback`, the CSA's switched feedback capacitors, reset, fast start and gain decoder | drawn from `specs/csa_feedback.tcl`, laid out, passing signoff's DRC, LVS and extraction; gain, loop-gain, start-up and noise benches of the CSA with both cells extracted (csa_feedback design note) |
| `shaper_ota`, the shaper's two-stage Miller OTA | sized by the tool from `specs/shaper_ota.tcl`; CI checks gm and ID of every device within 10 percent at tt |
| `shaper`, stage 1 with the pole-zero replica, stage 2, tau trim | drawn from `specs/shaper.tcl`, laid out, with chain benches of the extracted CSA and shaper (gain, peaking, stage 1's swing, baseline, noise, start-up) at all seven corners (shaper design note) |
| bias, channel top, digitizer, views | not built yet |

## Tools

| tool | used for |
|---|---|
| Tcl 8.6 (`tclsh`) with tcllib and tcltest | the tool, the netlist templates and the tests |
| ngspice (45) | benches and the tool's sweeps |
| Magic (8.3) | layout generators, extraction inside signoff |
| netgen | LVS inside signoff |
| KLayout | DRC inside signoff |
| the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) | models (`libs.tech/combined/sky130.lib.spice`), Magic technology and device generators |
| `signoff` | the project's sign-off command |
| GNU make, git, rsync | the build |

`.ci/run` installs the Debian packages that the flow uses (tcl, tcllib, make, libjemalloc2) and checks that
the EDA tools and the PDK are present, then calls `make check`. Most of a table run is spent loading the
model library, and `readoutsizer tables` preloads jemalloc into ngspice where it is installed, which halves
that time and leaves the tables the same to the last digit. Without it the tool says so and runs at half
speed.

## Repository layout

| folder | contents |
|---|---|
| `sizer/` | the Tcl package `readoutsizer` (sizes and spec readers, template filler, corners, tables, lookup, sizing, verify, hand ENC, the shaper's peak) |
| `specs/` | spec files, one per amplifier |
| `bin/readoutsizer` | command-line entry point |
| `sizes/` | sizes files written by the tool |
| `templates/` | SPICE netlist and bench templates, and `shaper_template.tcl`, which writes the shaper's |
| `cells/` | generated SPICE schematics |
| `layout/` | Magic Tcl generators |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `channel.toml`, the locked limits and `pending` |
| `doc/` | design notes and `design_review.rst` |
| `tests/` | tcltest suites (`tests/run.tcl`), `tests/cases/` (inputs we wrote), `tests/fixtures/` (files from elsewhere) |
