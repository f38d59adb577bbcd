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
     - Not written yet: the shaper is not built. Planned are a tcltest that derives peak time and peak
       factor from the shaper's sizes file, the peaking and gain benches and the
       ``shaper_resistor_doubled`` fault run.
   * - DR-2
     - serious
     - Stage 1 inverted with a gain of 4 from 0.35 V and had to reach -0.05 V at 20 fC, so it clipped.
     - Stage 1 gain is 2 and stage 2 gain is 6.8. Our own row holds ``stage1_min_v`` at 0.15 V or more.
     - Not written yet: the gain and linearity benches, which print ``stage1_min_v``, need the shaper.
   * - DR-3
     - serious
     - With the fast-start gate cut, the shaper settled to a shifted baseline, and a final value taken from
       the end of the same transient read it as settled, so the planted fault passed.
     - The final value comes from the powered operating point, the transient starts with the strip at 0 V,
       ``settle_us`` prints the run length when the output never settles, the CSA output is labelled in the
       top cell, and ``fast`` lasts 4 us.
     - Not written yet: the start-up bench and the ``fast_start_gate_cut`` fault need the feedback cell and
       the channel top cell.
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
     - Not written yet: the peaking bench and the crossing runs need the shaper.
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
       them. The loop-gain bench and the gain bench at ss_hot are not written yet.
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
     - Not written yet: the gain bench at 73.6 with 40 samples and the tcltest over the decoder table need
       the feedback cell.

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
     - Not written yet: the shaper is not built. The hand ENC carries the split as an estimate (63 e- at
       85 C).
   * - M-6
     - serious
     - The transistor-level reset gives 59 to 62 e-, the feedback switches 24 e-, and the fast edge leaves
       5 to 15 mV at the CSA output.
     - The budget carries 62 and 24 e-, the filter is precharged from a replica of the actual tail and
       mirror voltage, and the CSA's own start-up row is the residual at the fast edge.
     - Not written yet: the feedback cell is not built. The hand ENC carries 2q times the reset's tail
       (53 e-) and the switches' 24 e- as an estimate.
   * - DR-9
     - serious
     - A reset tail switched with the setting reached 800 pA at 18.4 (106 e-), and the pole-zero replica
       had no budget line.
     - One reset unit of about 200 pA in every setting, the replica's tail switched as Cz/Cf, and its own
       line.
     - ``readoutsizer enc`` gives the reset 2q times 200 pA (53.4 e-) and the replica 2q times the tail
       times Cf/Cz (11.9 e- at Cz = 4 pF), with ``tests/enc.test`` against 2qI by hand. The channel's
       noise bench is not written yet.
   * - DR-10
     - serious
     - ``vcsa`` at 0.8 V left the NMOS fast-start switch barely conducting at ff_hot, and a wider switch put
       a pole into the follower loop.
     - ``vcsa`` stays within 0.40 to 0.50 V.
     - Both CSA benches run at both ends of that window. The fast-mode loop-gain case and the start-up bench
       at ff_hot need the feedback cell and are not written yet.
   * - DR-11
     - serious
     - At the fast edge the output's move entered Cz like a 50 fC charge, and the replica held a power-down
       state.
     - During ``fast`` Cz's input plate and the replica see ``vref_out``.
     - Not written yet: the shaper is not built.
   * - DR-12
     - serious
     - Bias-line filters of 10 pF could not charge from a 2 uA branch inside the fast window, which left the
       CSA at a rail.
     - Each bypassed filter is sized for the window.
     - Not written yet: the bias cell is not built. ``csa_amp`` takes ``vbp``, ``vbn`` and ``vbnc`` as
       ports so that the bias cell can filter them.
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
     - Not built yet, listed as ``review:reset_leakage``.
   * - R2-2
     - A pole-zero unit has the reset's gate voltage but its source at ``vsh`` (0.35 V) rather than
       ``vcsa`` (0.45 V). In subthreshold that 0.1 V raises its current by one to two decades, so twenty
       units carry about 12 nA instead of 1 nA and stage 1 moves by about 20 mV. Hot, with ``vcsa`` near
       0.55 V, they carry about 200 nA, which through R1 puts stage 1 near ground and the output at the top
       rail.
     - Pole-zero and reset units must see the same rest voltages, for example with stage 1 referred to the
       filtered ``vcsa`` and a level shift between the stages so that the output still rests at ``vsh``.
     - Not built yet, listed as ``review:pole_zero_level``.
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
