# csa_amp sizing

The CSA amplifier is a folded cascode with a `pfet_01v8_lvt` input pair, NMOS sinks and cascodes, and a simple PMOS mirror load. Every device is drawn from 4.0 um fingers. The sizes were first set by hand from ngspice operating points at tt and 27 C, and adjusted until every headroom row held at all seven corners. `bin/readoutsizer size specs/csa.tcl` now writes `sizes/csa_amp.tcl` from the gm/ID, current and VDS of each device at that operating point, and it gives back exactly the hand-set fingers and lengths, so the layout and the signed-off netlist did not change when the tool took the file over.

The tail carries 40 uA and the pair 20 uA per side. The sinks take 25 uA each, which leaves 5 uA in each folded branch. `ibp` feeds `diode_p` (2 fingers), which the tail mirrors with 34 fingers. Its ratio is 17 and not 16 because the tail sits at about 0.26 V against the diode's 0.6 V and loses current to channel-length modulation. `ibn` is 2.6 uA rather than 2.5 uA for the same reason, with 10 sink fingers against one diode finger. `vbnc_src` copies 2.5 uA into `vbnc_diode`, which needs a very long channel (18.5 um) to reach 0.73 V at that current and put the folding nodes near 0.2 V. The vdd pin draws 54.9 uA at tt.

## Operating points at tt

The figures below come from an ngspice operating point of the bench netlist with the schematic cell at tt and 27 C (the deck that the replica test in `tests/bench.test` builds), reading `[id]`, `[gm]`, `[vds]` and `[vdsat]` of `@m.xdut.x<device>...`. VDS and VDSAT are magnitudes for the PMOS devices, as ngspice reports them.

| device | type | W (um) | nf | L (um) | ID (uA) | gm/ID (1/V) | VDS - VDSAT (mV) |
|---|---|---|---|---|---|---|---|
| tail | pfet | 136 | 34 | 2.0 | 40.1 | 9.9 | 100 |
| pair_a | pfet | 192 | 48 | 1.0 | 20.0 | 15.6 | 670 |
| pair_b | pfet | 192 | 48 | 1.0 | 20.1 | 15.6 | 668 |
| sink_out | nfet | 40 | 10 | 4.0 | 25.0 | 12.3 | 64 |
| sink_mir | nfet | 40 | 10 | 4.0 | 25.0 | 12.3 | 66 |
| casc_out | nfet | 16 | 4 | 2.0 | 4.95 | 19.4 | 218 |
| casc_mir | nfet | 16 | 4 | 2.0 | 4.90 | 19.4 | 418 |
| load_out | pfet | 112 | 28 | 4.0 | 4.95 | 14.1 | 611 |
| load_mir | pfet | 112 | 28 | 4.0 | 4.90 | 14.2 | 410 |
| diode_p | pfet | 8 | 2 | 2.0 | 2.50 | 10.1 | 444 |
| diode_n | nfet | 4 | 1 | 4.0 | 2.60 | 12.3 | 439 |
| vbnc_src | pfet | 8 | 2 | 2.0 | 2.47 | 10.1 | 308 |
| vbnc_diode | nfet | 4 | 1 | 18.5 | 2.47 | 6.3 | 472 |

At tt the nets sit at `vcsa` = 0.495 V, `fold_out` = 0.199 V, `mir` = 0.696 V, `vbnc` = 0.734 V and `cs` = 0.943 V. The pair's gate capacitance is 0.50 pF per side.

`vcsa` sits at 0.495 V at tt, above the planned 0.45 V. The replica moves it from 0.28 V at ss_cold to 0.68 V at ff_hot, and only with `vtail` = 0.252 V does the NMOS stack keep 50 mV at ss_cold while the load keeps 50 mV at the top of the swing at ff_hot.

## Bench figures at the seven corners

Each column is one run of `signoff sim signoff/channel.toml csa_open_loop --corner NAME --schematic` on the schematic netlist `cells/csa_amp.spice`. The bench is `benches/csa_open_loop.sp`, filled from `templates/csa_open_loop.sp`. `load_top_mv` is the load_out margin with the output held 0.35 V above rest.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| vcsa_v (V) | 0.495 | 0.366 | 0.599 | 0.280 | 0.513 | 0.452 | 0.683 |
| vout_v (V) | 0.495 | 0.366 | 0.599 | 0.281 | 0.514 | 0.452 | 0.684 |
| supply_ua (uA) | 54.9 | 54.1 | 55.4 | 54.3 | 55.6 | 53.8 | 55.2 |
| open_loop_db (dB) | 58.3 | 57.4 | 58.3 | 53.4 | 58.2 | 58.3 | 57.9 |
| ugf_mhz (MHz) | 4.97 | 5.54 | 4.58 | 4.84 | 4.60 | 5.59 | 4.51 |
| pm_deg (deg) | 66.1 | 66.2 | 66.2 | 68.4 | 66.3 | 65.7 | 66.3 |
| sink_out_mv | 64 | 54 | 70 | 51 | 67 | 57 | 73 |
| sink_mir_mv | 66 | 57 | 72 | 54 | 69 | 59 | 75 |
| casc_out_mv | 218 | 145 | 278 | 61 | 193 | 229 | 361 |
| casc_mir_mv | 418 | 356 | 473 | 275 | 392 | 436 | 554 |
| load_out_mv | 611 | 758 | 492 | 848 | 583 | 668 | 403 |
| load_top_mv | 262 | 408 | 142 | 499 | 233 | 318 | 53 |
| tail_mv | 100 | 125 | 79 | 134 | 88 | 115 | 70 |

Every headroom figure holds 50 mV at every corner, and the phase margin holds 45 degrees with room to spare. The open-loop gain misses our own 70 dB row at every corner, by 12 dB at tt and 17 dB at ss_cold.

## Bench figures on the extracted layout

`signoff run signoff/channel.toml` runs the same bench on the netlist that signoff extracts from `build/gds/csa_amp.gds` (drawn by `layout/csa_amp.tcl`), at each corner. The table comes from the run logs of that check on the sizes above.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| supply_ua (uA) | 54.9 | 54.1 | 55.4 | 53.9 | 55.2 | 54.2 | 55.5 |
| open_loop_db (dB) | 58.3 | 57.4 | 58.3 | 53.4 | 58.2 | 58.3 | 57.9 |
| ugf_mhz (MHz) | 3.30 | 3.72 | 3.04 | 3.40 | 3.05 | 3.74 | 3.01 |
| pm_deg (deg) | 71.3 | 71.2 | 71.4 | 72.2 | 71.4 | 71.0 | 71.6 |
| sink_out_mv | 64 | 54 | 70 | 51 | 67 | 57 | 73 |
| sink_mir_mv | 66 | 57 | 72 | 54 | 69 | 59 | 75 |
| casc_out_mv | 218 | 145 | 278 | 61 | 193 | 229 | 361 |
| casc_mir_mv | 418 | 356 | 473 | 275 | 391 | 437 | 555 |
| load_out_mv | 611 | 758 | 492 | 848 | 582 | 668 | 403 |
| load_top_mv | 262 | 408 | 142 | 498 | 232 | 318 | 53 |
| tail_mv | 100 | 125 | 79 | 132 | 86 | 117 | 72 |

The operating point hardly moves after extraction, but the wiring adds capacitance on `out` and the folding nodes. The loop crossover falls from about 5 MHz to about 3.3 MHz, and the phase margin rises to about 71 degrees.

## Why the gain falls short

The gain is gm of the pair times the output resistance, and with 5 uA in each branch that resistance is limited on both sides. A `pfet_01v8_lvt` load reaches an Early voltage of about 60 V only at L = 8 um, which gives about 12 Mohm. The cascode side is the cascode's own gain of about 100 times the sink and pair resistances in parallel, about 10 Mohm at best with the sink at 0.2 V. The pair's gm/ID stays under 17 even in deep weak inversion. With every side at its best the gain would be about 64 dB at tt.

The headroom rows cost a further 5 dB. `vcsa` follows the pair's VSG, which moves by about 0.4 V from ss_cold to ff_hot (0.28 V to 0.68 V here). The NMOS stack needs about 0.28 V under the output at ss_cold, and the load needs its VDSAT plus 50 mV above the raised output at ff_hot. Only a load in weak inversion (28 fingers at L = 4 um, VDSAT about 0.1 V) and a sink near 0.2 V fit that window, and both lower the output resistance. The ss_cold gain is lowest because the cascode and sink there sit just above their margins.

Note that the bias point is tuned to a few mV. `vtail` (0.252 V) and the length of `vbnc_diode` set where the window falls, and the tightest figures are sink_out at ss_cold (51 mV) and load_top at ff_hot (53 mV).

## Checks of the bench

`tests/bench.test` runs the bench three ways. An ideal two-pole amplifier (`tests/cases/open_loop_ideal_amp.spice`) must give the DC gain and phase margin of a hand calculation of the same circuit within 0.2 dB and 1 degree. On the schematic at tt, every replica headroom figure must agree with VDS - VDSAT of the cell's own device within 2 mV. An amplifier with almost no gain (`tests/cases/open_loop_no_gain_amp.spice`) must leave the run without `ugf_mhz` and `pm_deg` and with a failed measure.
