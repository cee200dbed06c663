# ottprim

ottprim is a Python 3.11 library of SKY130 layout primitives and the analog
blocks built from them. Each primitive is a Python generator that writes a
Magic Tcl script, draws its transistors with Magic's sky130 device
generators, and renders a SPICE schematic twin from a Jinja2 template with
the same parameters.

The first block is a clock quadrupler, 50 MHz in and 200 MHz out at
1.8 V. It follows the sub-harmonic-mixing quadrupler of the thesis "A V-band
Frequency Quadrupler with Spur Cancellation and Conversion Gain Enhancement"
(sections 3.2 and 3.4), scaled down in frequency and built with resistive
loads. The balanced doublers that it rests on are covered in the lecture
"Frequency Multiplier" of the course Radio-Frequency and Millimetre-Wave
Semiconductor Circuits (part on balanced FET doublers).

## Set-up

You need the tools below on your PATH and the sky130A kit under `PDK_ROOT`.

| tool | use |
|---|---|
| `magic` (8.3) | draws every layout from the generated Tcl |
| `ngspice` | runs the benches |
| `signoff` | the project's sign-off command; it runs DRC, LVS, extraction and the benches |
| Python 3.11 with `requirements.txt` | generators, checks and tests; the `klayout` module reads layouts |

Two commands do all the work.

| command | what it does |
|---|---|
| `make` | renders every netlist, writes and runs every Magic script into `build/`, runs `signoff run` on each configuration and then the project's own checks |
| `make test` | runs the unit tests with pytest |

A design is signed off only when the last line of `signoff run` reads
`SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which holds every row, cell, bench, view and fault of the
specification that is not built or not met yet, each with its reason.

## Cells

| cell | contents | ports |
|---|---|---|
| `nfet_pair` | common-centroid nfet_01v8 pair in two rows, ABBA over BAAB, a one-finger dummy at each row end, inside a p-tap ring | `ga gb da db s vss` |
| `mirror` | low-voltage cascode nfet mirror of one- or two-finger units, mirror devices below and cascodes above, the input unit at the centroid of its outputs, a res_xhigh_po bias resistor, dummies and a p-tap ring, with a tap strip between rows too wide for the ring to reach, and every grounded source strapped in metal 1 to the ring and the strip | `iref out vss` |
| `res_array` | row of res_high_po units with a dummy at each end, in series or in parallel, inside a p-tap ring | `a b vss` |
| `cap_array` | cap_mim_m3_1 units in one or two rows inside a ring of dummy units, or bare without them (`dummies=False`), bottom plates joined in one metal 3 sheet, each top plate strapped out alone on metal 5, inside a p-tap ring | `t1 ... tN b vss` |
| `pnp_array` | 1:8 pnp_05v5 array, 3 by 3 with the single unit in the middle of the eight, bases joined, collectors in the substrate, inside a p-tap ring | `e1 e8 b vss` |
| `ptap_ring` | p-tap guard ring strapped in metal 1 | `vss` |
| `nwell_ring` | n-tap guard ring on an n-well frame, strapped in metal 1 | `vdd` |

Each cell's reference instance is defined in `ottprim/library.py`.

| cell | reference instance |
|---|---|
| `nfet_pair` | 20 units of two 6 um by 0.3 um fingers per device, 72 um² of gate each, sized for the pair_offset row |
| `mirror` | 1 to 20 from 10 uA, units of two 4 um by 1 um fingers, 20 kOhm of bias resistor for 0.2 V of drain voltage under the cascodes |
| `res_array` | 8 units of 1.41 um by 5 um in series, about 1.43 kOhm each at tt |
| `cap_array` | 4 units of 10 um by 10 um in two rows, about 206 fF each at tt and 222 fF with the wiring of a top plate |
| `pnp_array` | one 3.4 um by 3.4 um pnp_05v5 unit against eight |

Every MOS and resistor dummy has all its terminals tied to the ring, and every
MIM dummy has its plates tied together. The layout check does not cover
`cap_array` yet, since the specification asks for rings and dummies on the
pairs and resistor arrays. A finger must be at least
0.25 um long, because below that Magic's generator contacts neighbouring gates
at opposite ends.

## Sign-off

The specification is in `signoff/primitives.limits.toml` and
`signoff/quadrupler.limits.toml`, copied unchanged from the project's lock.
`signoff/primitives.toml` lists the library cells, their views, benches and
planted faults.

| bench | deck | row |
|---|---|---|
| `pair` | `benches/pair.sp` | pair_offset, mean plus and minus 3 sigma of the input offset over 40 fixed-seed mismatch samples |
| `mirror` | `benches/mirror.sp` | mirror_copy, worst copy error with the output from 0.35 V to 1.2 V |
| `resarray` | `benches/resarray.sp` | res_ratio, worst deviation of a unit from the mean unit |
| `caparray` | `benches/caparray.sp` | cap_ratio, worst deviation of a unit from the mean unit, each measured at 1 MHz from its own top plate with its wiring |
| `pnp` | `benches/pnp.sp` | pnp_dvbe, delta VBE with 2 uA into e1 and into e8 against (kT/q) ln 8 at the corner's temperature |

The last run of the primitives ends in `SIGNOFF OPEN`. Its one open check is
the LVS of the two lone ring cells, listed as a `tool:` row in
`signoff/pending`, since sign-off refuses an analog cell whose schematic holds
no device. The ring check below stands in for it.

The project's own checks run after sign-off, through `make checks`.

| command | what it checks |
|---|---|
| `python3 -m ottprim.checks.layout` | every pair, mirror, resistor array and pnp array has a closed p-tap ring around all its devices, and each but the pnp array a dummy at each end of every row; `--block NAME` judges every such instance placed in a block's layout |
| `python3 -m ottprim.checks.rings` | a lone ring cell is a closed tap ring, contacted on four sides, strapped in metal 1 and labelled |
| `python3 -m ottprim.analysis.pelgrom` | the pair's simulated offset spread lies within 25 % of the Pelgrom value from the kit's mismatch parameters |
| `python3 -m ottprim.analysis.second_run` | the mirror's extracted copy error agrees within 1.5 times with an independent schematic sweep |
| `python3 -m ottprim.analysis.vbe` | the pnp array's delta VBE at tt and at both ss_hot corners lies within 3 % of (kT/q) ln 8 worked out by hand |
| `python3 -m ottprim.analysis.mim` | the MIM array's simulated unit lies within 0.95 to 1.25 times the kit's model worked out by hand, at every corner |
| `python3 -m ottprim.analysis.fourier` | every `hrr` run's FFT figures agree with ngspice's own Fourier analysis of the same run, within 5 % at 4f0 and 1 dB at each spur above 1 % of it |
| `python3 -m ottprim.analysis.sink_match` | the tail sinks' simulated mismatch spread lies within 0.6 to 1.4 times the Pelgrom value of the mirror's units |
| `python3 -m ottprim.checks.wiring` | each core gate carries at most 70 fF of wiring and each buffer output at most 60 fF on `signoff extract`'s netlist of the block, counted without the capacitance across the coupling capacitors, and twin nets agree within 2.4 fF |
| `python3 -m ottprim.checks.junctions` | the schematic twin's drain and source areas and perimeters agree with Magic's extraction on every net of the block |

The fault `deleted_guard_ring` in `tests/faults/` removes the ring from the
resistor array. Sign-off plants it in a copy and expects the layout check to
fail. `doc/quadrupler.md`, `doc/sizing_study.md` and `doc/supply_current.md` describe the quadrupler,
`doc/pair_offset.md`, `doc/mirror_copy.md`, `doc/pnp_dvbe.md` and
`doc/cap_ratio.md` hold the last comparisons, `doc/review_probe.md` the probes
of the plan's core that a second review asked for, and `doc/design_review.rst` the findings of the plan's review
with the test or run that covers each.

## Quadrupler

The quadrupler is built from the primitives' own instances. Its sizes are in
`ottprim/blocks/quadrupler.py` and `ottprim/blocks/qaf.py`. `make blocks` renders
its four schematic twins into `build/spice/` and draws its four layouts into
`build/gds/` from the generators `ottprim/blocks/qaf_layout.py`,
`drive_layout.py`, `core_layout.py` and `top_layout.py`. `signoff run
signoff/quadrupler.toml` judges every row on Magic's extraction and ends in
`SIGNOFF OPEN`, with the rows that the block misses in `signoff/pending`.
`doc/quadrupler.md` is the block's user guide with its results.

| cell | contents | ports |
|---|---|---|
| `qaf` | RC quadrature all-pass network, two lattice sections per path | `inp inn ip in qp qn vss` |
| `drive` | two buffers, each beside the four gates it drives, eight coupling capacitors in bare arrays of their own, the gate bias resistors, and above the core the replica, the follower that copies it onto the gate bias resistors and the bias bypass | `ip in qp qn tap tan tbp tbn dap dan dbp dbn ibias iref tail_i tail_q vdd vss` |
| `quadrupler_core` | two push-push half circuits in two rows, half B the point image of half A, and under them the load, the reference leg, the bias mirror and the bare bypasses | `tap tan tbp tbn dap dan dbp dbn outp outn iref tail_i tail_q vdd vss` |
| `quadrupler` | the three cells above | `inp inn outp outn ibias vdd vss` |

| bench | deck | rows |
|---|---|---|
| `hrr` | `benches/hrr.sp`, post-processed by `benches/hrr_post.py` | out_4f0, hrr_f0, hrr_2f0, hrr_3f0, core_current, mc_hrr_f0, the stretch rows quad_phase, quad_balance and out_offset, and the project's rows d_margin and the 40-sample rows of HRR at tt and ss_hot_rclow |
| `sinks` | `benches/sinks.sp` | the project's rows sink_match and tail_match, the bias mirror's legs against each other over 40 samples |
| `buffers` | `benches/buffers.sp` | the project's rows buffer_gain_match and buffer_phase_match, the two buffers against each other at f0 over 40 samples |
| `lattice` | `benches/lattice.sp` | the project's rows lattice_phase_match and lattice_balance_match, the network's spread under mismatch |
| `amplitude` | `benches/amplitude.sp`, post-processed by `benches/amplitude_post.py` | none; the range of input amplitude over which each binding row holds, from 50 to 450 mV |
| `direct` | `benches/direct.sp`, post-processed by `benches/direct_post.py` | the stretch row direct_gain, the core's 4f0 over direct generation with the doubler signal path opened |
| `pnoise` | `benches/pnoise.sp`, post-processed by `benches/pnoise_post.py` | the stretch row pn_degradation, output over input phase noise from 1 to 10 MHz offset at tt |
| `phase_error` | `benches/phase_error.sp`, generated by `python3 -m ottprim.analysis.phase_error --deck benches/phase_error.sp` | none; 2f0 against a phase error and an imbalance from ideal sources at the buffers |
| `startup` | `benches/startup.sp`, post-processed by `benches/startup_post.py` | none; the time to the 4f0's settled value and the drift of the 4f0 and the supply current over 5 µs at 100 mV |

Every post script of a windowed bench (`hrr`, `direct`, `pnoise`, `phase_error`, `amplitude`)
measures each step over two windows at least one coupling time constant apart, reports the later
one and fails the run where the 4f0 moved by more than 1 % between them, or an HRR within 15 dB of
its row by more than 0.5 dB (`ottprim/analysis/settling.py`). A mismatch sample's HRRs are held to
the 40-sample rows, a nominal run's to the binding rows. The `hrr` and `direct` decks write the
simulator's own time points, at most 200 ps apart, and their post scripts move them onto a 25 ps
grid by cubic spline (`--grid`).

The benches that judge no row run only through `signoff sim signoff/quadrupler.toml
BENCH --schematic`.

The faults `half_width_top_pair` and `qaf_resistor_0p6` in `tests/faults/`
change the block's sizes in its schematic and its layout alike, and sign-off
expects each to fail the row `hrr_2f0` on the extracted block. The fault
`shorted_tail` ties half A's tail node `d_a` to ground in the core's layout
generator, and sign-off expects LVS of the core to fail.

| command | what it does |
|---|---|
| `python3 -m ottprim.blocks.study --report doc/sizing_study.md` | runs the sizing study through the `hrr` bench at the five corners |
| `python3 -m ottprim.blocks.study --operating-point` | prints the DC operating point at every corner |
| `python3 -m ottprim.blocks.qaf` | prints the network's phase, balance, gain and input impedance from its model; `--verify` runs ngspice, `--design` reruns the optimisation |
| `python3 -m ottprim.blocks.quadrupler --count` | counts the devices that Magic extracts |
| `make floorplan` | draws `doc/quadrupler_floorplan.png` from the block's GDS with the klayout module |
| `signoff sim signoff/sinks_rc.toml sinks --corner tt` | runs the `sinks` bench on the core extracted with its wiring resistance, outside CI |
| `python3 -m ottprim.analysis.step_study scan build/signoff/quadrupler/spec/hrr/*` | counts the time steps that the error control shortened in each `hrr` run of a sign-off; `run` reruns one at another step and options, `compare` holds runs to a reference |
| `python3 -m ottprim.analysis.leak_paths build/signoff/quadrupler/spec/hrr/tt --out build/paths` | predicts the output f0 per mV of offset in the buffer, top and doubler pairs from the block's own small-signal waveforms, and fails where a run with an explicit offset differs by more than 1.5 times |
| `python3 -m ottprim.analysis.buffer_options run FOLDER ... --option loop --out DIR` | reruns sign-off's `hrr` folders with an option for the buffers' symmetry drawn into the extracted netlist (section Mismatch of `doc/quadrupler.md`); `step` fits the loop's time constant, `table` tabulates the runs |
| `make wiring` | extracts the block and writes `doc/wiring.md`, the wiring on each core gate and buffer output, counted as the plan counts it and judged against its budget and its twin |
| `make leak SIGNOFF_COMMIT=SHA` | reruns the sign-off's worst `hrr` samples at tt and ss_hot_rclow with one device group's mismatch at a time, outside CI, and writes the tables of the section Leak by device group in `doc/quadrupler.md` |
| `make crossings` | runs the `hrr` bench on the extracted block at the specification's corners and ten crossings, outside CI (`signoff/crossings.toml`) |
| `python3 -m ottprim.analysis.supply_current --report doc/supply_current.md` | reads every leg of the bias mirror over amplitude at the five corners, on the schematic |
| `python3 -m ottprim.analysis.amplitude --plot doc/hrr_amplitude.png --runs DIR` | plots HRR and 4f0 against amplitude from the `amplitude` bench's runs |
| `python3 -m ottprim.analysis.phase_error --plot doc/hrr_phase_error.png --runs DIR` | plots HRR at 2f0 against phase error and imbalance; `--block HRR_RUNS` compares the bench's 2f0 per degree with the block's own |

## Hand analysis

`make analysis` runs the nonlinear analysis of the thesis (sections 2.3, 3.3 and
3.4) on the plan's half circuit at 50 MHz. It fits the power-series
coefficients of both devices from ngspice DC sweeps, predicts the 4 f0 output
by the direct calculation method, compares the prediction with coherent-sampled
transients of the thesis's test circuit at alpha from 0.3 to 0.6 and once with
a real half circuit, and sweeps the injection phase with the injection offset
from 2 f0, so that the three 4 f0 terms land on three bins. It fails when the
prediction misses a transient by more than 3 dB. `make report` rewrites
`doc/analysis.md` and its polar plot from a fresh run.

## Repository

| folder | contents |
|---|---|
| `ottprim/` | Magic Tcl writer, primitives, blocks (sizes, schematic twins, layout generators and studies), checks and analysis |
| `templates/` | Jinja2 SPICE templates of every cell, analysis sweep and probe |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | pytest, with `cases/` for own inputs, `fixtures/` for outside files and `faults/` for planted faults |
| `doc/` | design review and characterisation pages |

Nothing in `build/` is committed.
