# ReadoutSizer

```
make          # netlists, layouts and the sign-off run on the default sizes
make check    # everything CI runs: the build, signoff run, the open items and every test
```

ReadoutSizer is a gm/ID sizing tool in Tcl 8.6 for duty-cycled strip-detector readout on SKY130, and the
readout circuits that it sizes: a charge-sensitive channel (CSA, CR-RC^2 shaper at 2 us, bias, power-down
and fast start) and its peak digitizer. Every channel is powered up for an exposure window and switched off
in between.

## The flow

A sizes file (`sizes/NAME.tcl`, a Tcl dict of every device) feeds both views of a cell. `bin/readoutsizer
netlist NAME` fills `templates/NAME.spice` into the schematic `cells/NAME.spice`, and the Magic generator
`layout/NAME.tcl` draws the layout from the same dict with the PDK's device generators, so the two views
can never disagree on a device. `signoff run signoff/channel.toml` then runs DRC, LVS and extraction on
the layout and our benches (`benches/*.sp`) on the extracted netlist at every corner of the specification.

Generated files that are committed (`cells/*.spice`, `benches/csa_open_loop.sp`) carry a line that names
their generator. `make netlists` remakes them, and a test fails when a committed one is stale. Everything
built goes to `build/`, which is not committed.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, `signoff/pending`, which `make check` prints. While that list
holds a row, no release is cut.

## What is built so far

| part | state |
|---|---|
| `csa_amp`, the CSA's folded-cascode amplifier | sized by hand, laid out, signed off for DRC, LVS and extraction, open-loop bench at all seven corners |
| gm/ID tables, lookup, sizing, ENC | not built yet (`sizer:*` rows in `signoff/pending`) |
| feedback, shaper, bias, channel top, digitizer, views | not built yet |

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

`.ci/run` installs the Debian packages that the flow uses (tcl, tcllib, make) and checks that the EDA tools
and the PDK are present, then calls `make check`.

## Repository layout

| folder | contents |
|---|---|
| `sizer/` | the Tcl package `readoutsizer` (sizes reader, template filler) |
| `bin/readoutsizer` | command-line entry point |
| `sizes/` | sizes files |
| `templates/` | SPICE netlist and bench templates |
| `cells/` | generated SPICE schematics |
| `layout/` | Magic Tcl generators |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `channel.toml`, the locked limits and `pending` |
| `doc/` | design notes and `design_review.rst` |
| `tests/` | tcltest suites (`tests/run.tcl`), `tests/cases/` (inputs we wrote), `tests/fixtures/` (files from elsewhere) |
