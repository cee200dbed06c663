Design review
=============

The first block of ottprim is a clock quadrupler that takes 50 MHz in and
gives 200 MHz out at 1.8 V. Its plan was reviewed before any design work, again
after its core sizing changed, and again after it gained buffers ahead of the
core. This page lists each finding of the Design review of the quadrupler
plan and of its two later reviews with its severity, its fix and the test or
run of this project that covers it. When you close an item, update its row here and drop its row from
the pending list in ``signoff/pending``.

The primitives are drawn and signed off through ``signoff run
signoff/primitives.toml``. The quadrupler is drawn from primitive instances, and
``signoff run signoff/quadrupler.toml`` judges Magic's extraction of it at the
five corners, four amplitudes and 40 mismatch samples. Figures called extracted
below come from that run; figures called schematic come from the schematic twin
before the layout, and ``doc/quadrupler.md`` lists both. ``make crossings`` runs
the ``hrr`` bench on the extracted block at ten more corners outside CI. The
``covered by`` column says plainly which findings that reaches and which rows
of the pending list keep the others open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the first sizing, 40 tt_mm seeds at 100 mV gave a worst HRR at
       f0 of 17.3 dBc and a median of 25.0 dBc against the 25 dBc row. Each
       pair turns 1 mV of ΔVth into 0.27 mV of f0. The σ(ΔVth) was 2.7 mV in
       the doubler and 3.9 mV in the top pair.
     - high
     - The pair offset budget is 1.0 mV for the doubler and 1.4 mV for the
       top pair at 1 sigma, which takes about seven times the gate area.
       The primitive row ``pair_offset`` is tightened from 6 mV to 3 mV at
       3 sigma.
     - The row ``mc_hrr_f0`` runs over 40 samples of the kit's device,
       resistor and capacitor mismatch at tt in ``signoff run
       signoff/quadrupler.toml``. On the schematic its worst is 31.5 dBc, and
       the project's row ``mc_hrr_f0_ss`` gives 29.2 dBc at ss_hot_rclow. The
       top pair's and doubler's offsets cost 0.67 and 0.44 mV of f0 per mV
       there (``doc/quadrupler.md``, section Mismatch). After extraction
       the row is missed, at 20.7 dBc at tt and 18.3 dBc at ss_hot_rclow,
       because the extracted 4f0 is 9 dB below the schematic's; it stays
       open as ``quadrupler:spec:mc_hrr_f0`` with that figure. The
       ``pair_offset`` primitive row is measured by the ``pair`` bench of
       ``signoff/primitives.toml``.
   * - 2
     - At 100 mV input at ss, 85 °C and 1.62 V, 4f0 was 13.7 mV with low
       passives and 16.6 mV with high passives, against the 20 mV row. A
       larger R_L gained less than its ratio at 1.62 V.
     - high
     - The budget is 23 mV at ss_hot_rclow with the real sinks. Large
       devices deep in weak inversion reach it (60/120 µm at L = 0.3 µm gave
       26 mV at ss, 85 °C and 1.71 V with an R_L of 1.4 kΩ). The supply range
       is 1.71 V to 1.89 V, a regulated analog rail. The points at 1.62 V
       and 1.98 V run outside CI for characterisation.
     - The row ``out_4f0`` at ss_hot_rclow and ss_hot_rchigh in ``signoff run
       signoff/quadrupler.toml`` gives 21.7 mV and 23.0 mV at 100 mV on the
       extracted block (66.4 mV on the schematic), with the real sinks,
       buffers and network. The budget of 23 mV is missed at ss_hot_rclow
       after extraction, and the row held. ``make crossings`` gives 37.1 mV
       at tt and 1.62 V and 39.1 mV at 1.98 V.
   * - 3
     - One all-pass section per path leaves ±1.43° of quadrature error over
       the kit's RC spread of 0.73 to 1.34 times nominal. With real gate
       loads, HRR at 2f0 was 18.0 dBc at tt and 14.4 dBc at ss_hot_rchigh.
       A budget of 0.8° and 0.1 dB still left no margin at ss hot.
     - high
     - Each path has two first-order sections, with ω0·τ of 0.180 and 1.427
       in the I path and 0.618 and 4.902 in the Q path. They stay within 0.03°
       over 0.70 to 1.40 times nominal unloaded and are sized numerically
       against the extracted loads. The budget is 0.4° and 0.05 dB, derived
       at ss hot with 2 dB kept for layout.
     - The row ``hrr_2f0`` at all five corners and four amplitudes gives a
       worst of 28.7 dBc on the extracted block, with the two-section network
       driving the real buffers and core and centred on the extraction. The
       stretch row ``quad_phase`` is missed at -0.56°, which
       ``doc/quadrupler.md`` explains. The ``phase_error`` bench stays open as
       ``ottprim:bench:phase_error`` for its hand rotation only.
   * - 4
     - With the gates at 0.9 V, node ``d`` sat at 0.10 to 0.16 V at every
       corner, while a 200 µA low-voltage cascode needs 0.17 to 0.19 V. The
       sink fell to 185 to 191 µA and ``outp`` drifted 11 to 19 mV from
       ``outn``. The mirror row, held at 0.9 V, would not show it.
     - high
     - The interface sets the input common mode at 1.2 V, which raises ``d``
       by about 0.3 V. The budget is 50 mV above the sink's compliance. The
       mirror row is judged from 0.35 V to 1.2 V. The ``hrr`` bench prints
       the ``d`` voltages and the DC offset, and the stretch row
       ``out_offset`` holds the offset to 5 mV.
     - The gates sit at a gate bias of 1.16 to 1.38 V from the replica above
       the bias mirror. The project's row ``d_margin`` holds the lowest ``d``
       at 0.40 V or more at the five corners and four amplitudes, and gives
       0.460 V on the extracted block. The stretch row ``out_offset`` gives
       2.06 mV.
       The ``mirror`` bench of ``signoff/primitives.toml`` holds
       ``mirror_copy`` from 0.35 V to 1.2 V. The operating point at ss,
       -40 °C with low passives puts ``d`` at 0.419 V
       (``python3 -m ottprim.blocks.study --operating-point``), and the
       ``hrr`` bench on the extracted block there (``make crossings``) gives
       0.440 V at its lowest, with every binding row held.
   * - 5
     - The hand model's test circuit, with an ideal injection at ``s`` and
       the drains tied to the load, gave 0.07, 0.04 and 0.11 mV of 4f0 at α
       of 0, 0.3 and 0.6, against 25.5 mV from the core. By KCL its load
       current equals its tail current.
     - high
     - The tail of the test circuit is the doubler's Norton equivalent, an
       injection in parallel with its triode conductance with ``d``
       bypassed. The drain current is expanded in v_GS and v_DS. The
       prediction is also compared once with a transient of one real half.
     - ``test_hand_model_tracks_the_test_circuit_within_3_db`` in
       ``tests/test_hand_model.py`` and ``make analysis`` in CI. The test
       circuit's tail is the Norton equivalent, and the hand model tracked
       its transient within 0.07 dB at α from 0.3 to 0.6, and one real half
       within 0.16 dB (``doc/analysis.md``).
   * - 6
     - CI would run about 55 ``hrr`` runs of four transients each, plus
       ``direct``, ``pnoise`` and two layout faults, against 35 minutes on 2
       cores. The 8-transistor schematic core already took 12.5 s for four
       300 ns transients at a 10 ps step.
     - medium
     - Time one extracted four-amplitude run first and set the settling, the
       step (20 to 25 ps) and the window from it, so that one run costs
       under 40 core-seconds. ``pnoise`` is a stretch row and runs at tt
       only, with its reason in the limits file.
     - One four-amplitude ``hrr`` run of the extracted block took 49.9 s at tt
       on one core with the schematic's settling and step, and 21.9 s after
       the settling went to 400 and 150 ns and the largest time step to
       100 ps, which moved the 4f0 by under 0.6 % and the HRRs by under 0.7 dB.
       Magic extracts 602 devices, 292 of them MOS fingers. ``.ci/run`` on a
       clean clone pinned to 2 cores took 2196 s, of which the quadrupler's
       spec took 1770 s (``doc/quadrupler.md``, section Measurement).
   * - 7
     - The reading of the input amplitude is worth 19 dB. At 50 mV per leg,
       or 100 mV differential peak, the core gave 2.2 mV of 4f0.
     - medium
     - The limits file's header states the reading, each leg A peak and
       differential peak 2A, with its reason. It is the amplitude of v_RF1
       and v_RF2 in the reference thesis, sections 3.3.5 and 3.4.1.
     - The ``hrr`` bench (``benches/hrr.sp``) drives each leg at ±A about
       1.2 V with A of 100, 200, 300 and 400 mV, and the ``amplitude`` bench
       sweeps A from 50 to 450 mV at the five corners. At 50 mV per leg the
       block gives 15.7 mV of 4f0 at ss_hot_rclow, under the row, which is
       why the reading matters.
   * - 8
     - A cap trim searched on the 2f0 spur would pull the fault of one
       quadrature resistor at 0.6 times its value back to 30 dBc, with the
       trim at -12.1° or about -26 % of C. The fault would then pass
       ``spec:hrr_2f0``.
     - medium
     - No trim. The two-section network is the baseline.
     - The network has no trim. The planted fault ``qaf_resistor_0p6``, the
       I2 resistor at 0.6 times its value, gives 5.5 dBc at 2f0 and is
       caught by ``spec:hrr_2f0`` in the faults check of ``signoff run
       signoff/quadrupler.toml``.
   * - 9
     - A locked ``NAME:*`` pending row would keep a broken build at
       SIGNOFF OPEN.
     - none
     - Not a fault. Sign-off treats a row whose check is ``*`` as covering
       nothing and says so. The locked wildcard only lets the project list
       items of NAME.
     - No test of this project covers it, since it rests on sign-off's own
       handling of the list. The project has narrowed ``primitives:*`` and
       ``quadrupler:*`` to one row per failing item.

Findings of the primitive work
------------------------------

Two faults came up while the primitives were drawn. They are not findings of
the plan's review, but they bear on the quadrupler.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Below a finger length of 0.25 µm, Magic's nfet generator puts the
       gate contacts of neighbouring fingers at opposite ends. The row
       drawer takes only the top contacts to the gate bus, so half the
       fingers of a 0.15 µm pair had floating gates. Magic's DRC stays clean.
     - high
     - The row drawer refuses fingers shorter than 0.25 µm. The quadrupler's
       devices use 0.3 µm.
     - ``test_short_length_is_refused`` in ``tests/test_primitives.py``, and
       LVS of every drawn cell.
   * - P2
     - The ``res_ratio`` row is judged without mismatch, where identical
       units give a ratio error near zero. Over 40 mismatch samples at tt
       (``signoff sim signoff/primitives.toml resarray --corner tt --samples
       40``) the worst unit of the reference array, 1.41 µm by 5 µm, was off
       by 0.9 % to 3.5 %. In an all-pass section near ω·τ = 1, 1 % of R
       moves the phase by up to 0.57°, more than the 0.4° budget.
     - high
     - The lattice resistors are units of 2.85 µm width, sized for the row
       ``lattice_phase_match``, whose limit ``doc/quadrupler.md`` derives from
       the 2f0 per degree and the 2f0 budget.
     - The lattice resistors are now 2.85 µm wide, 0.12 % to 0.18 % of R at
       1 sigma, after the row ``lattice_phase_match`` (sigma of the network's
       phase over 40 samples at tt, at most 0.11°) gave 0.175° with 1.41 µm
       units. On the schematic it gives 0.082°, and ``lattice_balance_match``
       0.0023 dB. On the extracted block they give 0.099° and 0.0030 dB.

Second review of the plan
-------------------------

A second review of the plan raised two cases. Each was probed with the
shortest run that could show it, the plan's two half circuits with ideal
drive and ideal sinks (``python3 -m ottprim.analysis.review_probe``, whose
table is in ``doc/review_probe.md``). Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No row checks the rejection of 2f0 under mismatch, though it rests on
       the two halves cancelling. With equal sinks the probe's 2f0 is zero.
       Sinks 3 % apart leave 0.86 mV of 2f0 at ss hot, 30.9 dBc. The kit's
       device mismatch alone, over ten seeds, gave a worst HRR at 2f0 of
       24.3 dBc at tt and 23.3 dBc at ss hot, before any quadrature error.
       The same seeds gave a worst HRR at f0 of 26.5 dBc at tt and 22.6 dBc
       at ss hot with the plan's 60/120 µm sizing.
     - high
     - The project's rows ``mc_hrr_2f0_tt`` and ``mc_hrr_2f0_ss`` hold
       ``hrr_2f0`` to 20 dBc over 40 mismatch samples at tt and at
       ss_hot_rclow. The review asked the tail sinks to match within 1 % at 3
       sigma.
     - ``signoff run signoff/quadrupler.toml`` gives 25.2 dBc at tt and
       26.0 dBc at ss_hot_rclow on the schematic over 40 samples. The row
       ``sink_match`` judges the two sinks over 40 samples, 1.18 % at 3
       sigma. Its limit, ±5.8 %, is derived from the measured sensitivity,
       0.052 mV of 2f0 per %, which is far below the review's probe with
       ideal drive, so the 1 % of the fix is not the limit.
       ``python3 -m ottprim.analysis.sink_match`` checks the spread against
       Pelgrom within 0.6 to 1.4 times (0.404 % by hand, 0.386 % simulated).
       On the extracted block the two 2f0 rows give 25.3 dBc and 24.1 dBc and
       ``sink_match`` 1.23 %.
   * - R2
     - The run at the corners outside CI could use a bench that holds no
       binding row. At ss, -40 °C and 1.71 V the probe's ``d`` sat 57 mV
       lower than at ss, 85 °C (0.383 V against 0.442 V at its minimum,
       100 mV input), while 4f0 rose to 69 mV. The reference mirror holds
       its copy within 2 % down to 0.17 V there and 0.22 V at ss hot, so
       ``d`` keeps more than 160 mV above the sink's compliance in the probe.
     - medium
     - The crossings run the full ``hrr`` bench on the extracted
       ``quadrupler``, holding every binding row and the ``d`` margin, with
       both passive corners at ss cold and ff hot. The project's row
       ``d_margin`` judges ``d`` in CI.
     - ``make crossings`` ran the extracted block at ss at -40 °C and ff at
       85 °C, both at 1.71 V with low and high passives, sf and fs with low
       and high passives, and tt at 1.62 V and 1.98 V. Every binding row
       holds there; the lowest ``d`` is 0.440 V at ss cold with low passives,
       and the least 4f0 23.5 mV at ff hot with low passives
       (``doc/quadrupler.md``, section Corner crossings). ``d_margin`` gives
       0.460 V at the five corners in CI.

Review of the sizing change
---------------------------

The plan's core sizing changed to 240 µm top pairs over 120 µm doublers. One
reviewer got only the requirements and the changed plan. The findings are
those of the Design review of the quadrupler plan, section Review of the sizing
change.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss, 85 °C, 1.71 V and 100 mV, 1.5° of quadrature error gave 5.7 mV
       of 2f0 against 50 mV of 4f0 (18.8 dBc), where the plan's formula
       predicted 0.6 mV. Every sizing from 60/120 to 480/240 µm gave 16 to
       19 dBc at 1.5°.
     - high
     - Two lattice sections per path, with a budget of 0.4° and 0.05 dB at
       every amplitude. A ``phase_error`` bench measures the sensitivity
       against a hand value.
     - ``hrr_2f0`` gives a worst of 27.5 dBc at the five corners and four
       amplitudes on the schematic. The ``phase_error`` bench gives 4.71 mV
       of 2f0 per degree at ss_hot_rclow and 100 mV, and 6.56 mV at tt, and
       the block's own 2f0 over its quadrature error gives 4.88 mV per degree
       there (``python3 -m ottprim.analysis.phase_error --block``). The hand
       rotation of each buffer's term gives half of it and stays a listed
       miss. The stretch row ``quad_phase`` is missed at 0.91°.
   * - S2
     - The gate load per phase at f0 falls from about 0.63 pF at 100 mV to
       0.49 pF at 400 mV, and the single-section network's phase error
       moved from +0.9° to +2.3° between them at ss hot.
     - high
     - Size the network against the large-signal load at every amplitude and
       corner, with extracted wiring. The plan then put buffers between the
       network and the core, so the core's gates no longer load it.
     - Partly. The ``hrr`` bench prints ``quad_phase_deg`` and
       ``quad_balance_db`` at the core's gates at four amplitudes: 0.71° and
       0.049 dB at worst on the schematic. On the extracted block they give
       -0.56° to +0.43° and up to 0.072 dB, after the network was centred on
       the extraction; both stretch rows are missed there.
   * - S3
     - The class-B gates draw a common-mode 2f0 current, which left 3.1 mV of
       2f0 with exact quadrature (23.8 dBc) through the single-section
       network's output impedance.
     - high
     - Equal and low common-mode impedance at 2f0 on all four phases, with a
       budget of 1 mV of 2f0.
     - Partly. The gates now hang on coupling capacitors from the buffer
       outputs and on equal bias resistors to one node, alike on all four
       phases. ``hrr_2f0`` with the real network and drive covers the sum of
       every 2f0 source, 28.1 dBc at worst. The 1 mV budget of this source
       alone is not measured.
   * - S4
     - The two-section network's best loaded gain of 0.79 left about 25 mV of
       4f0 at ss hot and 100 mV, and its MIM alone took about 25,000 µm².
     - high
     - One joint optimisation of core and network at ss_hot_rclow. The plan
       then put buffers with gain after the network.
     - ``out_4f0`` gives 81.9 mV at ss_hot_rclow and 100 mV on the schematic,
       with a network gain of 0.83 to 0.91 at f0. The network's MIM plates
       take about 6,600 µm². The ``area`` stretch row reads 411,227 µm² on
       the drawn block against 20,000 µm² and is missed.
   * - S5
     - The Monte Carlo budgets were optimistic: the worst of 16 seeds at 2f0
       was 29.1 dBc, so the worst of 40 is near 28 dBc. A lattice resistor
       1 % high adds 0.9 mV of f0.
     - medium
     - Budgets of 27 dBc at f0 and 22 dBc at 2f0 over 40 samples, run
       through the real network with the kit's R and C mismatch.
     - The 40-sample rows run through the real network and drive with the
       kit's R and C mismatch. On the schematic the worst is 31.5 dBc (tt) and
       29.2 dBc (ss_hot_rclow) at f0, and 25.2 and 26.0 dBc at 2f0, so these
       budgets hold. On the extracted block the rows at 2f0 hold, 25.3 and
       24.1 dBc, and those at f0 are missed, 20.7 and 18.3 dBc, as
       ``quadrupler:spec:mc_hrr_f0`` and ``quadrupler:spec:mc_hrr_f0_ss``.

Review of the drive
-------------------

After the sizing change, the plan put AC-coupled buffers with gain between a
lightly loaded network and the core. One reviewer got only the requirements
and the changed plan. The findings are those of the Design review of the
quadrupler plan, section Review of the drive.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With 79 mV at the buffers, 70 µA tails, 7 kΩ loads and 0.5 % sigma on
       each load, the worst of 40 seeds at ss, 85 °C with low passives was
       24.3 dBc at f0, 24.2 dBc at 2f0 and 26.6 dBc at 3f0.
     - high
     - Buffer gain from load resistance, more area and a matched placement
       for the buffer pair and loads, and 40-sample rows that include
       resistor mismatch and hold 3f0 too.
     - The buffers get their gain from about 11.7 kΩ loads of 2.85 µm by
       50 µm units, and the 40-sample rows hold f0, 2f0 and 3f0 with resistor
       mismatch. The buffer pairs are 0.6 µm long, which took their offset
       from 2.45 mV to 1.55 mV at 1 sigma and the worst HRR at 3f0 at
       ss_hot_rclow from 29.4 to 32.8 dBc; at ss_hot_rclow the worst is now
       29.2, 26.0 and 32.8 dBc. The rows ``buffer_gain_match`` and
       ``buffer_phase_match`` judge the two buffers against each other over
       40 samples, 0.091 dB and 0.097° at 3 sigma, after the gate bias
       resistors were widened to 1.41 µm. On the extracted block they give
       0.080 dB and 0.067°; the HRR rows at f0 and 3f0 over 40 samples are
       missed there and stay open with their figures.
   * - D2
     - With 100 µA tails the budget summed to 500 µA, and a divider drawing
       6.3 µA at 1.89 V, -40 °C and low resistors took the block to
       501.3 µA.
     - high
     - Tails near 70 µA with gain from load resistance, and a budget of
       480 µA closed at the worst corner and sample.
     - ``core_current`` gives 438.9 µA at ff_cold_rclow on the schematic, and
       the most over every corner and mismatch sample of the run is
       444.9 µA. The tails are 80 µA, since the bias mirror's legs are whole
       units of 10 µA; the block has no divider.
   * - D3
     - 4f0 at ss, 85 °C with low passives and the network's real gain was 40.5
       to 48.4 mV against the plan's 50 mV budget.
     - medium
     - 10.2 kΩ loads at 70 µA.
     - ``out_4f0`` gives 66.6 mV at ss_hot_rclow and 100 mV on the schematic.
       The sizing study (``doc/sizing_study.md``) shows 42.5 mV with 60 µA
       tails and 10.2 kΩ, 75.2 mV with 80 µA tails, 80.8 mV with 11.7 kΩ
       loads and 66.6 mV with the buffer pairs at 0.6 µm.
   * - D4
     - A VDD divider for the gate bias gave 1.14 V at 1.71 V, where ``d`` fell
       to 0.380 V at ss, -40 °C with low passives.
     - high
     - Gate bias from a replica driven from ``ibias``; ss at -40 °C and 1.71 V
       kept as a row.
     - Partly. The gate bias is the ``ibias`` node, held by a replica
       resistor above the bias mirror's input, at 1.16 to 1.38 V. At ss,
       -40 °C, 1.71 V with low passives the operating point puts ``d`` at
       0.419 V (``python3 -m ottprim.blocks.study --operating-point``). The
       ``hrr`` bench at that crossing stays open as
       ``ottprim:corners:crossings``.
   * - D5
     - The buffer's input capacitance falls from about 43 fF at 79 mV to 30 fF
       at 316 mV, and a stand-in network moved by 0.29° and 0.14 dB when its
       load went from 45 to 30 fF.
     - medium
     - Optimise the network over 25 to 50 fF plus extracted wiring, and check
       the quadrature at 100 and 400 mV with the transistor buffers.
     - Partly. ``python3 -m ottprim.blocks.qaf --design`` optimised over 25
       to 50 fF plus 10 fF of wiring; no sizing of two sections met its own
       0.2° and 0.03 dB target there (the xfail in ``tests/test_qaf.py``). The
       longer buffers now load it with 73 fF at 100 mV and 50 fF at 400 mV,
       and the network was re-centred in co-simulation. The ``hrr`` bench
       gives 0.91° and 0.044 dB at the core's gates at four amplitudes.
       After extraction the phase sat 0.2° to 1.1° high, and the Q2 resistor
       grew by 1.3 % to centre it, at -0.56° to +0.43° on the extracted block.

Review of the extraction plan
-----------------------------

After the first layout was extracted, the plan gained sections on extraction,
settling, a compact layout and the views. One reviewer got only the
requirements, the locked limits and the changed plan. The findings are those of
the Design review of the quadrupler plan, section Review of the extraction plan.
The fix of E3 follows the plan's own text, a low-impedance copy of the replica,
so it changed no architecture and had no review of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The first 2-core CI took 36.6 minutes with 100 ``hrr`` runs of 21.9 s;
       at 50 core-seconds a settled run, CI takes about 60 minutes, and a
       settled run of about 3.15 µs costs 53 to 55 s. ``direct`` and
       ``pnoise`` had no line in the budget.
     - high
     - At most 40 core-seconds a settled ``hrr`` run, ``direct`` and
       ``pnoise`` in the budget, and a whole 2-core CI timed on the extracted
       block.
     - A settled run is 2.04 µs long at a largest step of 200 ps, its time
       points moved onto a 25 ps grid by spline, on an extracted block of 202
       MOS fingers (one-finger dummies and one-finger bias mirror units, from
       324). It takes 29.2 to 34.9 s on one idle core at Newton's tolerance
       of 1e-4 (``doc/quadrupler.md``, section Measurement), and a whole
       2-core CI took 2318 s (38.6 minutes) at commit 74380ef. On the compact
       floorplan a run takes 17.6 to 21.2 s, and a whole 2-core CI took
       1383 s (23.0 minutes) at commit d8781ff. The halved
       coupling capacitors took the gates' time constant from 136 to 146 ns
       to 75 to 79 ns at tt.
   * - E2
     - The wiring budgets did not deliver the 40 mV budget: 80 fF a gate and
       150 fF a buffer output give about 35 mV at ss_hot_rclow.
     - high
     - At most 50 fF of wiring a gate and 70 fF a buffer output, and the
       40 mV shown on the extracted layout before the sizing is frozen. The
       review of the mismatch and PTAT plan found those budgets wrong, since
       they counted the capacitance across the coupling capacitors, and the
       plan now asks 70 fF a gate and 60 fF a buffer output, counted without
       it, and 25 mV.
     - The compact floorplan: each gate carries 34.8 to 43.9 fF and each
       buffer output 57.4 to 57.8 fF, twins within 0.5 fF, judged by
       ``python3 -m ottprim.checks.wiring`` in ``make checks``
       (``doc/wiring.md``). The 4f0 at ss_hot_rclow and 100 mV is 28.2 mV in
       the sign-off at commit 99219a0, against the 25 mV budget and the 20 mV
       row.
   * - E3
     - The settling check bounded the change between windows, not the error
       left: windows 100 ns apart at a 150 ns time constant accept about
       1 dB of error. The slow mode on ``ibias`` moves a figure by at most
       0.3 % a window, which no window check sees.
     - medium
     - Report the later window, place the windows at least one time constant
       apart, and remove the slow mode by a low-impedance copy of the replica
       that drives the gate bias resistors.
     - ``ottprim/analysis/settling.py`` in every windowed post script and the
       tests ``pytest -k decay``; the windows are 100 ns apart against a
       measured 75 to 79 ns. A unity-gain amplifier copies ``ibias`` onto
       the gate bias resistors; the ``startup`` bench reads a drift of
       0.0005 % in the 4f0 from 1 µs to 5 µs at tt, where the first layout
       drifted by 4.7 %, and a start-up of 180 ns at tt and ss_hot_rclow.
   * - E4
     - A behavioural model fitted at one corner could not meet 1 dB at the
       others, and the xschem testbench's 1 % needed the ``hrr`` bench's own
       stimulus and windows.
     - medium
     - One coefficient set per corner, judged at its own corner at amplitudes
       left out of the fit; the testbench uses the ``hrr`` bench's stimulus,
       step and windows.
     - Not yet; the views are built by later work and stay in
       ``signoff/pending``.
   * - E5
     - The buffer's input capacitance changes by about 13 fF from 100 to
       400 mV, worth 0.25° and 0.12 dB, against a 0.4° and 0.05 dB budget
       that the RC spread mostly uses.
     - medium
     - Size the buffer's input pair from the quadrature budget, put further
       matching area into the loads, and optimise the network with the
       transistor buffers at 100 and 400 mV.
     - Not yet. The mismatch-margin work that follows is to size the pairs
       and the network; ``quad_phase`` and ``quad_balance`` at four
       amplitudes and ``hrr_2f0`` show the present figures.

Review of the mismatch and PTAT plan
------------------------------------

The settled sign-off met every nominal row and missed the 40-sample rows at
f0 and 3f0. The plan then gained its sections on mismatch and the next
release, redefined its budgets for the wiring and the 4f0, and locked rows for
the PTAT bias. One reviewer got only the requirements, the locked limits and
the changed plan. The findings are those of the Design review of the
quadrupler plan, section Review of the mismatch and PTAT plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every PTAT leg scales by about 1.32 from 27 °C to ss_hot_rclow, so
       24 µA at 27 °C becomes 31.7 µA, over the first draft's 30 µA row before
       the amplifier is counted.
     - high
     - The block is budgeted at ss_hot_rclow, about 26 µA at 27 °C and 34 µA
       there, and ``ptat_supply`` is set at 40 µA.
     - Not yet. The PTAT bias is not drawn; ``ptat_supply`` at the five
       corners stays open under ``ptat:*`` and ``ottprim:cell:ptat`` in
       ``signoff/pending``.
   * - M2
     - Gate area cannot close the f0 rows. At ss_hot_rclow and 100 mV the
       27 dBc budget allows about 1.0 mV of f0 against 22.7 mV of 4f0, and
       seed 528's top pairs alone give 1.37 mV. Twice their gate area would
       cut the buffers' swing to about 0.55 and the 4f0 under the 20 mV row.
     - high
     - Cut each device group's path to the output in the circuit, choose the
       top pairs, the coupling and the buffer current on the ratio of gate
       swing to offset, and judge every change at the combined point on the
       extracted netlist at ss_hot_rclow (4f0 at least 25 mV, worst of 40 at
       least 27 dBc at f0 and 32 dBc at 3f0, at most 480 µA).
     - Not yet. The combined point is the work of the mismatch-margin issue
       that follows the compact floorplan, and the rows ``mc_hrr_f0``,
       ``mc_hrr_f0_ss``, ``mc_hrr_3f0_tt`` and ``mc_hrr_3f0_ss`` stay in
       ``signoff/pending`` with their figures. The compact floorplan
       supplies its first term, the 4f0 at ss_hot_rclow and 100 mV on the
       extracted block, 28.2 mV in the sign-off at commit 99219a0
       (``doc/quadrupler.md``, section Results). The leak table by device group
       (``python3 -m ottprim.analysis.leak``, ``make leak``) and the hand
       paths from each group's offset to the output
       (``python3 -m ottprim.analysis.leak_paths``), both in
       ``doc/quadrupler.md``, section Mismatch, at commit 99219a0, show that
       no group alone misses a row and that the worst samples are those
       where the buffers' and the top pairs' leaks add in phase.
   * - M3
     - The buffer's input capacitance changes from 73 fF at 100 mV to 50 fF
       at 400 mV against a 4 fF budget, and four times the input area for
       matching would give about 120 to 170 fF per phase, about 250 Ω per leg
       at the network's input and about 1° and 0.5 dB of quadrature error.
     - high
     - No matching area in the buffers' input pairs, which are sized for the
       4 fF change. The buffers' path to the output, the 2f0 that an offset
       puts on a buffer's differential output, is cut by keeping each buffer
       odd-symmetric.
     - Not yet. The leak table by group is built (``doc/quadrupler.md``,
       section Mismatch, subsection Leak by device group): at the worst
       sample of each corner the buffers' input pairs give the largest share,
       1.77 mV of f0 at tt and 1.19 mV at ss_hot_rclow at 100 mV. The hand
       path of a buffer's offset (subsection Paths to the output) runs through
       the 2f0 on its output and, about as much, through its tail node. Three
       ways to keep the buffers symmetric were tried on the extracted netlist
       (subsection Buffer symmetry, options tried). None meets the combined
       point, and with the buffer pairs' mismatch silenced the worst of 40 at
       ss_hot_rclow still reads 22.4 dBc at f0. The symmetric buffers are not
       built. Today ``quad_phase`` and
       ``quad_balance`` at four amplitudes (stretch rows) and ``hrr_2f0``
       show the quadrature, and the input capacitance is unchanged.
   * - M4
     - The PTAT current rises by 15.5 % from 27 to 85 °C at equal sheet
       resistance, not 19 %, and the quadrupler's 500 µA row would fail with
       a PTAT ``ibias`` at ss_hot_rclow, about 585 µA, not at ss_hot_rchigh.
     - low
     - The plan gives the factors and the corner. The PTAT does not feed the
       quadrupler's ``ibias``.
     - None needed beyond the plan.

Review of the f0 nulling
------------------------

Scratch runs showed that differential offsets on the doublers' gate biases
null the f0 that mismatch leaves, and the plan gained a subsection on nulling
the core's f0. One reviewer got only the requirements, the locked limits and
the changed plan. The findings are those of the Design review of the
quadrupler plan, section Review of the f0 nulling.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Number
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The two doubler offsets that null 1.93 mV of f0 at ss_hot_rclow seed
       505 raise the 3f0 from 0.51 to 0.93 mV, 27.8 dBc, under the 30 dBc
       row.
     - high
     - Four knobs, on each doubler's and each top pair's differential gate
       bias, solved for f0 and 3f0 together, and 32 dBc at 3f0 over 40
       samples at ss_hot_rclow shown before the DAC is drawn.
     - Not yet. The trim is the second mismatch-margin issue;
       ``mc_hrr_3f0_tt`` and ``mc_hrr_3f0_ss`` stay in ``signoff/pending``.
   * - N2
     - A loop's detector quiet enough to leave under 0.5 mV of f0 needs
       switching devices of about 20 µm², about 0.24 pF per phase on the
       buffer outputs, which would halve the 4f0 at ss_hot_rclow.
     - high
     - A trim, not a loop.
     - None needed beyond the plan; ``out_4f0`` at ss_hot_rclow holds the
       buffers' load once the trim is drawn.
   * - N3
     - A loop winds up to a rail whenever the output carries no f0, and
       recovers at slew rate.
     - medium
     - Set aside with the loop.
     - None needed.
   * - N4
     - The settling check cannot see a loop that acts through the 77 ns
       coupling pole, which windows 77 to 100 ns apart would pass with about
       1.3 dB of error.
     - medium
     - Set aside with the loop. The trim's codes are frozen before the
       judged windows.
     - Not yet; the settling check on the trimmed runs, when the trim is
       built.
   * - N5
     - A trim searched in every corner's run re-trims at 85 °C and -40 °C,
       which a part trimmed once cannot do, and a bit-by-bit search takes CI
       to about 58 minutes. A stuck least bit adds at most 0.4 mV of f0.
     - high
     - Codes found at the sample's process, 27 °C, 1.8 V and 100 mV from one
       or two short measurements and stored sensitivities, then frozen for
       the corner's windows. The planted fault is a stuck sign bit.
     - Not yet; ``mc_hrr_f0`` and ``mc_hrr_f0_ss``, the trim's fault and the
       CI time, when the trim is built.
