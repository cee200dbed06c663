Design review
=============

The first block of ottprim is a clock quadrupler that takes 50 MHz in and
gives 200 MHz out at 1.8 V. Its plan was reviewed once, before any design
work. This page lists each finding of the Design review of the quadrupler
plan with its severity, its fix and the test or run of this project that
covers it. When you close an item, update its row here and drop its row from
the pending list in ``signoff/pending``.

No part of the quadrupler exists yet beyond the hand analysis of one half
circuit. The primitives ``nfet_pair``,
``mirror``, ``res_array`` and ``ptap_ring`` are drawn, and their benches
measure the rows ``pair_offset``, ``mirror_copy`` and ``res_ratio`` through
the sign-off command ``signoff run signoff/primitives.toml``. The ``covered by`` column says
plainly which findings that reaches and which rows of the pending list keep
the others open.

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
     - The ``pair_offset`` primitive row is measured by the ``pair`` bench
       of ``signoff/primitives.toml``. The ``mc_hrr_f0`` row over 40 samples
       is not built yet, because the quadrupler is on the pending list as
       ``ottprim:cell:quadrupler`` and ``ottprim:bench:monte_carlo``.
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
     - No test or run covers it yet. The ``out_4f0`` row at ss_hot_rclow and
       ss_hot_rchigh and the corner crossings run stay open as
       ``ottprim:bench:hrr`` and ``ottprim:corners:crossings``.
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
     - No test or run covers it yet. The ``hrr_2f0`` row at all five corners
       and the phase-error bench stay open as ``ottprim:cell:qaf``,
       ``ottprim:bench:hrr`` and ``ottprim:bench:phase_error``.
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
     - The ``mirror`` bench of ``signoff/primitives.toml`` holds the
       ``mirror_copy`` row from 0.35 V to 1.2 V at all five corners on the
       extracted reference mirror, a low-voltage cascode sink of 10 µA in
       and 200 µA out. The ``d`` margin and the rows ``out_offset`` and
       ``core_current`` need the quadrupler and stay open as
       ``ottprim:bench:hrr``.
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
     - No test or run covers it yet. The CI run's own time can only be
       recorded once ``ottprim:view:extraction``, ``ottprim:bench:hrr`` and
       ``ottprim:bench:phase_noise`` are closed.
   * - 7
     - The reading of the input amplitude is worth 19 dB. At 50 mV per leg,
       or 100 mV differential peak, the core gave 2.2 mV of 4f0.
     - medium
     - The limits file's header states the reading, each leg A peak and
       differential peak 2A, with its reason. It is the amplitude of v_RF1
       and v_RF2 in the reference thesis, sections 3.3.5 and 3.4.1.
     - No test or run covers it yet. The ``hrr`` bench that drives each leg
       at ±A stays open as ``ottprim:bench:hrr`` and
       ``ottprim:bench:amplitude``.
   * - 8
     - A cap trim searched on the 2f0 spur would pull the fault of one
       quadrature resistor at 0.6 times its value back to 30 dBc, with the
       trim at -12.1° or about -26 % of C. The fault would then pass
       ``spec:hrr_2f0``.
     - medium
     - No trim. The two-section network is the baseline.
     - No test or run covers it yet. The planted fault stays open as
       ``ottprim:fault:qaf_resistor_0p6``, and the network as
       ``ottprim:cell:qaf``.
   * - 9
     - A locked ``NAME:*`` pending row would keep a broken build at
       SIGNOFF OPEN.
     - none
     - Not a fault. Sign-off treats a row whose check is ``*`` as covering
       nothing and says so. The locked wildcard only lets the project list
       items of NAME.
     - No test of this project covers it, since it rests on sign-off's own
       handling of the list. The project has narrowed ``primitives:*`` to
       one row per failing item and keeps ``quadrupler:*`` until the
       quadrupler is drawn.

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
     - Not built yet. The quadrature network's R and C units must be sized
       for mismatch, and its phase error must be judged over the 40
       mismatch samples.
     - None yet. The rule stands in the ``ottprim:cell:qaf`` row of the
       pending list.

Second review of the plan
-------------------------

A second review of the plan raised two cases. Each was probed with the
shortest run that could show it, the plan's two half circuits with ideal
drive and ideal sinks (``python3 -m ottprim.analysis.review_probe``, whose
table is in ``doc/review_probe.md``). Both held for the plan. The quadrupler
is not built yet, so each rule stands in the reason of its pending row.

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
     - Not built yet. A project row will hold ``hrr_2f0`` to 20 dBc over the
       40 mismatch samples at tt and at ss_hot_rclow. The two tail sinks must
       match within 1 % at 3 sigma, which leaves about 40 dBc of 2f0 from
       the sinks. The device sizing must be chosen against both HRR rows
       under mismatch.
     - None yet. The rules stand in the rows ``ottprim:bench:monte_carlo``
       and ``ottprim:cell:quadrupler_core``.
   * - R2
     - The run at the corners outside CI could use a bench that holds no
       binding row. At ss, -40 °C and 1.71 V the probe's ``d`` sat 57 mV
       lower than at ss, 85 °C (0.383 V against 0.442 V at its minimum,
       100 mV input), while 4f0 rose to 69 mV. The reference mirror holds
       its copy within 2 % down to 0.17 V there and 0.22 V at ss hot, so
       ``d`` keeps more than 160 mV above the sink's compliance in the probe.
     - medium
     - Not built yet. The crossings run the full ``hrr`` bench on the
       extracted ``quadrupler``, holding every binding row and the ``d``
       margin, with both passive corners at ss cold and ff hot.
     - None yet. The rule stands in the row ``ottprim:corners:crossings``.
