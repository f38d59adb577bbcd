Design review
=============

The plan went through one design review before any design work. Each finding below names the case that failed, the
fix that the plan now carries, and the test or run of this project that covers it. Where that test or run
does not exist yet, the last column says so, and the open item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - DR-1
     - serious
     - The shaper was CR-RC, so it peaked at tau with 0.368 of the step (1.0 to 1.3 us, 25 mV/fC), and the
       doubled shaper resistor moved the peak into the 1.5 to 2.5 us window, where the planted fault could
       not be caught.
     - Stage 2 is a two-pole multiple-feedback low-pass with equal real poles, tau is 0.88 us, and every
       shaping resistor is drawn from one unit.
     - Built with the multiple-feedback stage replaced by an inverting pole and a passive pole of the same
       tau, which also filters OTA2's noise (shaper design note, section Signal path). ``tests/shaper_peak.test``
       derives 1.934 us and a peak factor of 0.260 from ``sizes/shaper.tcl`` with the extracted CSA's rise
       of 0.42 us, within 5 and 3 percent of the targets, and agrees with an ngspice run of the ideal
       transfer to 0.01 percent. The chain benches peak at 1.95 to 2.37 us at 18.4 mV/fC over the corners
       (row ``chain_peaking``), and the ``shaper_resistor_doubled`` fault, a patch of the sizes file that
       doubles the resistor unit, fails that row in ``signoff run``.
   * - DR-2
     - serious
     - Stage 1 inverted with a gain of 4 from 0.35 V and had to reach -0.05 V at 20 fC, so it clipped.
     - Stage 1 gain is 2 and stage 2 gain is 6.8. Our own row holds ``stage1_min_v`` at 0.15 V or more.
     - Superseded by the plan's later split: stage 1 rests at 0.9 V and swings down with G1 = 5, stage 2
       has a gain of 3. ``chain_pulse`` gives ``stage1_min_v`` of 0.52 to 0.60 V with 30 fC at 18.4 mV/fC
       at every corner (row ``chain_stage1_min``). The linearity bench is not written yet.
   * - DR-3
     - serious
     - With the fast-start gate cut, the shaper settled to a shifted baseline, and a final value taken from
       the end of the same transient read it as settled, so the planted fault passed.
     - The final value comes from the powered operating point, the transient starts with the strip at 0 V,
       ``settle_us`` prints the run length when the output never settles, the CSA output is labelled in the
       top cell, and ``fast`` lasts 4 us.
     - The CSA start-up bench ``csa_startup`` takes its reference from the powered operating point of the
       same deck, starts with the strip at 0 V and holds ``fast`` for 4 us. The ``fast_start_gate_cut``
       fault (a patch of the layout generator that leaves the switch's gate unconnected) is caught by our
       ``csa_startup_strip_high`` row in ``signoff run``, and the clean row holds 1.2 mV or less at every
       corner. The channel's ``settle_us`` bench and the 40 samples need the shaper and the channel.
   * - DR-4
     - serious
     - The noise budget left out the CSA reference, whose generator is noisier than the input pair, and
       the 1 pF injection capacitor made the strip 6 pF. 85 C was not budgeted.
     - ``vcsa`` reaches the CSA through a 1 Gohm, 10 pF filter that is bypassed while ``fast`` is high, the
       test charge is a current pulse, and the budget is taken at 85 C with a wider pair.
     - ``readoutsizer enc`` carries every line of the budget, with the strip node and 85 C as the fix says,
       and ``tests/enc_bench.test`` holds its pair terms against an ngspice ``.noise`` of the device
       (ratio 0.9985). For the present design it gives 250.1 e- at ff_hot, the worst 85 C corner. The
       ``csa_noise`` bench keeps exactly 5 pF of detector on the strip and prints each device group's share
       at every corner. The noise bench on the channel needs the channel.
   * - DR-5
     - serious
     - With the CSA rise counted, tau = 1 us peaked at 2.6 us at -40 C, and across the res and cap crossings
       the RC product spans 2.5 to 1.
     - Tau is centred at 0.88 us, and a 2-bit tau trim is the planned mend for the crossings.
     - The CSA's own rise with Cz on its output is 0.42 us at tt and 0.62 us at ff_hot, so the poles are
       0.77 and 0.72 us instead (shaper design note, section Signal path). The chain benches run at
       tt_cold, ss_cold and ff_hot with the rest and peak at 1.95 to 2.37 us at 18.4 mV/fC. Every shaping
       resistor has the 2-bit trim of switched segments (0.875 to 1.25 of tau). At ff and 85 C with res and
       cap high the chain fails the peaking row even with the shortest code (``bench:crossings``).
   * - DR-6
     - serious
     - The NMOS sink and cascode needed 0.35 to 0.40 V under a 0.35 V rest level, so the cascode entered
       triode at 85 C and the open-loop gain fell to about 41 dB.
     - ``vcsa`` is about 0.45 V at tt and follows a PMOS replica of the pair, and our own rows hold
       open-loop gain at 70 dB, phase margin at 45 degrees and every headroom margin at 50 mV. (The second
       review moved the pair's n-well to ``vdd``, M-4.)
     - The ``csa_open_loop`` bench, run by ``signoff run`` on the extracted ``csa_amp`` at all seven
       corners with ``vcsa`` at both ends of its 0.40 to 0.50 V window. It prints the open-loop gain, the
       phase margin and VDS minus VDSAT of every device at rest and with the output 0.35 V above rest, and
       our own ``csa_*`` rows in ``signoff/channel.toml`` bound them. ``readoutsizer verify csa_amp
       --corner all`` prints VDS minus VDSAT of every device at all seven corners, tt_hot and ss_hot among
       them. The loop-gain bench (``loopgain``) gives 50.8 to 66.2 degrees of phase margin at 9.2 and the
       CSA gain bench (``csa_gain``) runs at ss_hot with every other corner; both run on the extracted
       ``csa_amp`` and ``csa_feedback``. The 70 dB row is still missed (54 to 60 dB), and with it our own
       step rows at 18.4 and, at ff_hot, 9.2 (csa_feedback design note, section Gain).
   * - DR-7
     - serious
     - The CI budget of 30 minutes on 8 cores becomes about 93 minutes on 2 cores, over the 60-minute limit.
     - The budget is kept in core-minutes for 2 cores, CI builds the tt tables only, and the CI time is
       measured on 2 pinned cores at every landing.
     - ``make check`` prints the time of its build, sign-off and test steps, and each landing gives the
       time of ``.ci/run`` under ``taskset -c 0,1`` in its closing note.
   * - DR-8
     - major
     - At 73.6 the seven open reset units ran against one closed unit, so a pair offset above about 3 mV
       railed the CSA, and at 18.4 the open units doubled the reset noise.
     - A branch's reset gates follow the replica only while the branch is closed and go to ``vss`` while it
       is open.
     - One reset unit serves every setting (DR-9), so no open unit runs against a closed one. The open
       capacitors' switches are off with their gates at the rails and their plates on ``vref_out``, which
       ``tests/decoder.test`` checks on the schematic in every setting with ``fast`` low and high, with the
       pole-zero replica's unit count at 8C over Cf. The gain bench at 73.6 with 40 mismatch samples is not
       run yet (``bench:monte_carlo_40``).

Measurements and second review
------------------------------

A second round measured the first CSA and studied a revised channel, and one more reading of the plan found
five more cases (Design review of the architecture, section Measurements and second review of the channel plan).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - M-1
     - serious
     - The first CSA gave 425 e- at tt and 490 e- at 85 C for the amplifier alone, because its output
       rested at the strip's level, so the folding nodes sat at 0.2 V and the sinks had no degeneration.
     - The reset holds the output at ``vref_out``, each sink stands on ``res_high_po`` degeneration, and the
       pair is chosen by the tool's sweep at the worst 85 C corner.
     - ``csa_noise`` on the extracted ``csa_amp`` at every corner and both ends of the ``vcsa`` window, with
       our own ``csa_enc`` row at 265 e- (171 to 261 e-, worst at ff_hot with ``vcsa`` at 0.40 V), and
       ``readoutsizer enc --corner ff_hot`` for the pair (L = 0.5 um, 176 fingers at 34 uA).
   * - M-2
     - serious
     - The hand ENC had no line for the loads, cascodes, tail or bias devices, so it hid a third of the
       cell's noise.
     - Every device and resistor has a line, referred through its role.
     - ``tests/enc.test`` holds each role's referral against a hand calculation, and
       ``tests/enc_noise.test`` holds the hand groups within 15 percent of ``csa_noise`` at tt. The tail
       group misses (0.62) and is listed in ``tests/misses.txt``.
   * - M-3
     - serious
     - The body of ``res_xhigh_po`` carries no thermal noise in ngspice, so a noise bench on it reads low.
     - Every resistor whose noise reaches the output is ``res_high_po``.
     - ``tests/csa_noise.test``: a ``res_high_po`` strip resistor gives its 4kT/R within 5 percent, and a
       ``res_xhigh_po`` one records the kit fact (17 e- against 993 e- by hand). The cell's degeneration
       group is printed at every corner.
   * - M-4
     - serious
     - With ``vcsa`` at 0.40 V at ff_hot the L = 0.5 um pair went into triode, and its drain conductance
       referred the cascode and load noise up.
     - The pair's n-well is tied to ``vdd``, and the tail is wide.
     - ``csa_open_loop`` and ``csa_noise`` at every corner and both ends of the window. The pair keeps
       114 mV at ff_hot, and the worst margin is 59 mV (sink_mir at ss_hot).
   * - M-5
     - serious
     - A 60 e- shaper line cannot be met with 45 nV/rtHz OTAs.
     - The shaper line is 80 e-, with the study's split.
     - ``readoutsizer enc`` now takes the shaper's lines from its sizes files: 65.2 e- at tt and 72.3 e- at
       ff_hot (R1 46.8, OTA1 45.4, stage 2 24.1, OTA2 20.1). The chain bench's share script gives 56.0 to
       78.1 e- over the corners (row ``chain_shaper_enc``, at most 80), and ``tests/shaper_noise.test``
       holds the bench's groups at tt to the hand lines within 25 percent. Each OTA draws 9 uA for this,
       against 5 uA in the plan.
   * - M-6
     - serious
     - The transistor-level reset gives 59 to 62 e-, the feedback switches 24 e-, and the fast edge leaves
       5 to 15 mV at the CSA output.
     - The budget carries 62 and 24 e-, the filter is precharged from a replica of the actual tail and
       mirror voltage, and the CSA's own start-up row is the residual at the fast edge.
     - ``csa_feedback_noise`` runs the CSA with the real feedback cell at every corner: the reset's share is
       59.8 to 66.6 e- and the switches' 10.3 to 26.0 e-, printed against the budget's 62 and 24 e- by two
       stretch rows that stay open (csa_feedback design note, section Noise). The replica precharges the
       mirror's gate to within 1.9 to 21.6 mV at the fast edge (stretch row ``csa_mirror_precharge``), and
       the start-up residual is in the Fast start section of that note.
   * - DR-9
     - serious
     - A reset tail switched with the setting reached 800 pA at 18.4 (106 e-), and the pole-zero replica
       had no budget line.
     - One reset unit of about 200 pA in every setting, the replica's tail switched as Cz/Cf, and its own
       line.
     - ``readoutsizer enc`` gives the reset 2q times 200 pA (53.4 e-) with ``tests/enc.test`` against 2qI by
       hand. The replica's line is now 6q times its tail into stage 1 (20.4 e- at tt), because its pair and
       its own mirror units and return mirrors all reach stage 1; the chain bench's ``pole_zero`` group gives
       15.7 to 22.6 e- over the corners, and ``tests/shaper_noise.test`` holds the two within 25 percent. ``csa_feedback``
       has one 200 pA unit for every setting, and the bench ``csa_feedback_noise`` gives its share as 59.8
       to 66.6 e-, above the hand line because the kit's NMOS mirror shows about twice its shot noise;
       ``tests/csa_noise.test`` holds the share script to a 2qI stand-in within 5 percent. The channel's
       noise bench is not written yet.
   * - DR-10
     - serious
     - ``vcsa`` at 0.8 V left the NMOS fast-start switch barely conducting at ff_hot, and a wider switch put
       a pole into the follower loop.
     - ``vcsa`` stays within 0.40 to 0.50 V.
     - Every CSA bench runs at both ends of that window. The 4 um fast-start switch (2 fingers of 2 um at
       L = 0.35 um) leaves the fast-mode loop 51.9 to 71.3 degrees of phase margin (``loopgain``, row
       ``loop_fast_phase_margin``), and the start-up bench runs at ff_hot with the rest. At 0.40 V the
       follower's output sits under the folded cascode's range, so the start-up rows at that end stay open
       (csa_feedback design note, section Fast start).
   * - DR-11
     - serious
     - At the fast edge the output's move entered Cz like a 50 fC charge, and the replica held a power-down
       state.
     - During ``fast`` Cz's input plate and the replica see ``vref_out``.
     - Built: Cz's plate is parked on ``vref_out``, the replica's sense input sees ``vref_out``, and the
       replica shares the reset's filter, which ``csa_feedback`` bypasses. The built CSA and shaper still
       fail the specification's start-up row: ``chain_startup`` (bias on at t = 0, ``fast`` high for 4 us,
       strip at 0 V) ends at 30 us, and run for 200 us its output leaves the 2 mV band again after 30 us
       with ``vcsa`` at 0.50 V while the replica's source node ``pz_source`` is still charging. Its 30 us
       figures are withdrawn, and ``chain_startup_high`` is not met although it passes on the first 30 us
       (shaper design note, section Figures, and ``channel:spec:startup``).
   * - DR-12
     - serious
     - Bias-line filters of 10 pF could not charge from a 2 uA branch inside the fast window, which left the
       CSA at a rail.
     - Each bypassed filter is sized for the window.
     - The bias cell is not built. ``csa_amp`` takes ``vbp``, ``vbn`` and ``vbnc`` as ports so that the
       bias cell can filter them. For the reset's leakage mirror in ``csa_feedback``, whose 100 pA nodes
       take several microseconds to charge, a replica lifted at the rising edge of ``fast`` leaves the
       mirror's gate 1.9 to 21.6 mV from its operating point at the fast edge (``csa_startup``, stretch row
       ``csa_mirror_precharge``, open).
   * - DR-13
     - major
     - Every open feedback capacitor ties its plate to ``vref_out``, so ``vref_out`` noise reaches the strip.
     - ``vref_out`` is filtered like ``vcsa``.
     - Not written yet: the channel noise bench at 73.6 needs the channel.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - what follows
     - state
   * - B-1
     - The hand ENC from the tables gave 443 e- at tt and 507 e- at 85 C for the first CSA, against the
       plan's 250 e- and the 300 e- row. The ``nfet_01v8_lvt`` sinks gave 400 e- alone at 85 C, because
       the model's thermal noise is about 2.7 times 4kT (2/3) gm and the sinks' gm was about the pair's.
       R1 gave 141 e-, because its noise reaches the strip scaled by Cf/Cz.
     - The redesigned CSA degenerates its sinks (0.235 V of ``res_high_po``), and the shaper takes the
       architecture's split (R1 1.19 Mohm against Cz = 4 pF). The hand total is now 216.1 e- at tt and
       250.1 e- at ff_hot, with 197.9 and 233.8 e- for the amplifier alone, and the extracted amplifier
       gives 206 and 261 e- on ``csa_noise`` (ENC study of the CSA input pair).
     - Open until the channel exists, ``channel:spec:enc_5pf`` carries the figures.
   * - B-2
     - Magic counts metal4 over a MIM unit's capm plate as coupling to the metal3 bottom plate, so the
       kit generator's full top-plate contact put about 3.7 fF beside every 50 fF feedback unit, and the
       extracted step fell 7 percent.
     - The feedback units are drawn with a tenth of the plate under contact (``ccov 10``), which leaves
       1.0 to 1.2 fF per unit, and ``csa_feedback_cap`` measures 204.3 to 204.5 fF at 18.4.
     - Closed by the row ``csa_feedback_cap_18p4``. Whether the coupling is physical or an artefact of
       the extraction rules was not settled.
   * - B-3
     - In fast mode the CSA's output sits at ``vcsa``. At 0.40 V that is under the folded cascode's output
       range, the follower's loop gain falls to 22 to 33 dB, the strip lands up to 7.2 mV off, and 5 pF
       times that error moves onto Cf at the fast edge (up to 166 mV at the output).
     - Three designs were simulated (csa_feedback design note, section Fast start). The mend is a ``vcsa``
       held near the top of its window by the bias cell, or an amplifier with more output range.
     - Open: ``channel:spec:csa_startup_strip_low``, ``csa_startup_residual_low`` and
       ``csa_startup_residual_high`` (21.8 mV at ff_hot with 0.50 V).
   * - B-4
     - A node that a 100 pA diode must charge takes several microseconds even at the smallest drawable
       device, and a replica built of the same units for the same gate voltage is no faster, so a
       precharge from such a replica cannot settle in the fast window.
     - The replica is lifted at the rising edge of ``fast`` and settles from above, which leaves 1.9 to
       21.6 mV. The first replica (8 units at L = 4 um, no lift) left 53 to 158 mV in a design run of the
       same bench on the schematic.
     - Open as the stretch row ``csa_mirror_precharge``; the channel's start-up bench will show what the
       shaper makes of it.
   * - B-5
     - With the real reset as the strip's only DC path, an operating point of the extracted CSA at ff_hot
       settled with the strip and the output near the top rail after a ``.noise`` analysis, and a diode
       copy of the reset tail at ff_hot sat under 4 kT/q and set the tail to 283 pA.
     - The benches start Newton from the rest levels (``.nodeset``), reset the circuit between analyses,
       and hold the tail's copy at the tail's own VSD with an ideal slow loop.
     - Closed in the benches; the bias cell must give the reset's tail a copy at its own VSD.

Second review
-------------

A second reading of the plan and the specification found four more cases. Nothing was simulated for
them, and none of the blocks they concern is built yet, so each stays open in ``signoff/pending`` under a
``review:`` row. Each case held for the plan as written when we worked it through by hand. The rule below
is what the block must keep when it is built, and the case becomes a row of our own configuration then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - rule for the block
     - state
   * - R2-1
     - A strip leaking 100 pA at 18.4. An NMOS reset unit with a fixed gate and its source at the strip
       saturates at about 13 pA, so four units carry 52 pA and the other 48 pA charges 200 fF at
       0.24 V/ms. The CSA reaches its rail in about 1.5 ms and later charges give no pulse. At 73.6 just
       over 13 pA is enough. No locked row sees it because no bench has leakage.
     - The reset must carry the detector leakage of the noise bench's comparison figure (100 pA) in every
       setting without the CSA leaving its range, for example with PMOS reset and pole-zero units whose
       sources sit at the CSA output. Own rows for gain and ENC at 100 pA in every setting.
     - Built: the Krummenacher reset of ``csa_feedback`` has PMOS pair sources at its own tail, and the
       gain bench draws 100 pA from the strip in every setting. Our rows hold the step within 0.7 percent
       of the step without leakage and leave at least 180 mV of room under ``vref_out + 0.35 V`` at every
       corner (``csa_leak_step_*``, ``csa_leak_range_*``). The ENC at 100 pA waits for the channel's
       noise bench.
   * - R2-2
     - A pole-zero unit has the reset's gate voltage but its source at ``vsh`` (0.35 V) rather than
       ``vcsa`` (0.45 V). In subthreshold that 0.1 V raises its current by one to two decades, so twenty
       units carry about 12 nA instead of 1 nA and stage 1 moves by about 20 mV. Hot, with ``vcsa`` near
       0.55 V, they carry about 200 nA, which through R1 puts stage 1 near ground and the output at the top
       rail.
     - Pole-zero and reset units must see the same rest voltages, for example with stage 1 referred to the
       filtered ``vcsa`` and a level shift between the stages so that the output still rests at ``vsh``.
     - The replica's pair sources sit on its own tail, as the reset's do, its mirror units share the
       reset's filtered gate, and cascodes hold the drains that copy the reset near the strip's level.
       Stage 1 rests at 0.9 V, above the replica pair's sources at ff_hot, so the pair's reference side
       returns through two mirrors. ``chain`` reads the baseline 20 us after the charge in every setting:
       at most 1.08 mV at 9.2 to 36.8 mV/fC at every corner, but 2.49 and 3.32 mV at 73.6 mV/fC at tt_hot
       and ff_hot, so ``review:pole_zero_level`` and the row ``chain_baseline_73p6`` stay open.
   * - R2-3
     - The modulator samples the 1 pF hold capacitor directly with its 0.5 pF sampling capacitor. When that
       capacitor returns to the 0.6 V common mode every cycle, a held 0.9 V falls to 0.8 V after one sample
       and to within 6 mV of 0.6 V after ten, so the code says almost nothing about the peak. A resolution
       bench driven from a voltage source passes all the same.
     - The hold capacitor must be buffered during conversion (for example the peak-hold OTA reconnected as
       a follower), and the resolution bench must run through the peak-hold cell with its input back at
       baseline.
     - Not built yet, listed as ``review:hold_droop``.
   * - R2-4
     - A 5 fC peak is held and converted, and a 20 fC charge arrives halfway through. The peak-hold still
       follows the shaper, so the held level jumps and the incremental filter weights the two halves into
       a result of about 8.75 fC that neither event had.
     - The sequencer must disconnect the peak-hold from the shaper from the start of conversion until its
       reset, and a bench with a larger pulse in mid-conversion must leave the code unchanged.
     - Not built yet, listed as ``review:hold_during_conversion``.
