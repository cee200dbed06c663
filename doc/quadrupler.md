# Quadrupler

The quadrupler takes a 50 MHz differential clock and gives 200 MHz at 1.8 V. It
follows the sub-harmonic-mixing quadrupler of the thesis "A V-band Frequency
Quadrupler with Spur Cancellation and Conversion Gain Enhancement" (sections 3.2
and 3.4), scaled down in frequency and built with resistive loads. This page
describes the schematic twin. The layout is not drawn yet, so every figure below
is a schematic figure.

## Design

The top cell `quadrupler` holds three cells, each made only of the primitives'
own instances. Their sizes live in `ottprim/blocks/quadrupler.py` and
`ottprim/blocks/qaf.py`, and the templates in `templates/` render them.

| cell | contents |
|---|---|
| `qaf` | RC quadrature all-pass network, two first-order lattice sections per path, from `inp`/`inn` to the four phases I+, Q+, I- and Q- |
| `drive` | one differential buffer per path, eight coupling capacitors, one per core gate, the eight gate bias resistors and the replica resistor that sets the gate bias |
| `quadrupler_core` | two push-push half circuits on one load resistor, the reference leg for `outn`, the bias mirror and the two bypasses of the `d` nodes |

### Core

Each half circuit stacks a top pair over a doubler. The top pair's drains join
at `outp` and its sources at the tail node `s`. The doubler's drains join at
`s` and its sources at `d`, which a 5 pF MIM bypass holds at AC ground and a
mirror leg holds at a fixed DC current. The doubler therefore runs in class C
with its mean current set by the mirror, and in triode, so that it mixes the
2f0 at `s` with its own 2f0 current.

| half | top pair gates | doubler gates | 2f0 phase at `outp` |
|---|---|---|---|
| A | Q+ and Q- (`tap`, `tan`) | I+ and I- (`dap`, `dan`) | 0° |
| B | I+ and I- (`tbp`, `tbn`) | Q+ and Q- (`dbp`, `dbn`) | 180° |

| part | instance | size |
|---|---|---|
| top pair, each half | `nfet_pair` | 4 units of two 30 µm by 0.3 µm fingers, 240 µm per device |
| doubler, each half | `nfet_pair` | 2 units of two 30 µm by 0.3 µm fingers, 120 µm per device |
| load `R_L` | `res_array` | 4 units of 1.41 µm by 42 µm in parallel, about 2.48 kΩ at tt |
| reference leg | `res_array` | 3 of the same units in series, 12 times `R_L` |
| bias mirror | `mirror` | 1 input unit and 42 output units of two 8 µm by 2 µm fingers, legs of 12, 12, 8, 8 and 2 units |
| `d` bypass, each half | `cap_array` | 4 units of 25 µm by 25 µm, about 5.1 pF |

The library has no PMOS, so one mirror fans the 10 µA of `ibias` out to every
sink. Its input unit carries `ibias`, and each output unit carries 10 µA. The
legs sink 120 µA from each `d` node, 80 µA from each buffer tail and 20 µA
through the reference leg. The reference leg carries 1/12 of the 240 µA core
current through 12 times `R_L`, so `outn` sits at the DC level of `outp`.

### Drive

Each buffer is an `nfet_pair` of 2 units of two 5 µm by 0.3 µm fingers, 20 µm
per device, with a `res_array` load of two 2.85 µm by 50 µm units in series,
about 11.7 kΩ, on each side. Its tail is a leg of the core's bias mirror. Each
buffer output drives one top-pair gate and one doubler gate through its own
pair of MIM units (two 27.2 µm squares, about 3 pF per gate, in one `cap_array`
of four units). A `res_array` of two 0.35 µm by 10 µm units, about 22 kΩ, holds
each gate at the gate bias. The buffer is kept at 20 µm per device because its
input capacitance, 48 fF per phase at small signal, is the load the network is
designed for.

The gate bias is the `ibias` node itself. The 10 µA reference flows from the pin
through the replica resistor, two 0.35 µm by 20 µm units of about 42 kΩ, into
the bias mirror's input. The gate bias is therefore the mirror's input voltage
plus 0.42 V. It follows the threshold of the mirror's devices and not VDD, which
finding D4 of the design review asks. A `cap_array` of two 20 µm units bypasses
it. The external source at `ibias` must work with 0.37 V across it at
ss_hot_rchigh, where the supply is lowest and the gate bias high.

### Quadrature network

| section | resistor, each leg | capacitor, each leg | ω0·R·C at tt |
|---|---|---|---|
| I1 | 2 units of 1.41 µm by 12.83 µm in series, 6.47 kΩ | 2 units of 12.88 µm square | 1.39 |
| I2 | 2 units of 1.41 µm by 18.04 µm in series | 2 units of 2 µm square, the smallest | 0.05 |
| Q1 | 2 units of 1.41 µm by 27.04 µm in parallel | 4 units of 26.91 µm square | 6.0 |
| Q2 | 3 units of 1.41 µm by 17.01 µm in series | 2 units of 5.05 µm square | 0.42 |

`python3 -m ottprim.blocks.qaf --design` sizes the network numerically against a
buffer load of 25 to 50 fF plus 10 fF of wiring per phase, over 0.70 to 1.40
times the nominal RC, with the kit's R and C models. The best sizing it finds
holds 0.61° and 0.089 dB at its own outputs, not the 0.2° and 0.03 dB that it
aims at, because the buffer's input capacitance swings with amplitude. Four
elements were then moved by under 4 % in co-simulation with the real drive and
core, so that the phase at the core's gates sits about 0.3° low at 100 mV and
rises through the buffers with the amplitude. The network alone now reaches
1.10° and 0.077 dB over the full RC range (`python3 -m ottprim.blocks.qaf`),
while the core's gates hold 0.71° and 0.049 dB at the five corners and four
amplitudes. Its input impedance is 534 to 668 Ω per leg at f0.

## Ports

| pin | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential clock, each leg 100 to 400 mV peak about 1.2 V |
| `outp` | output | 4f0 output, at 1.00 to 1.39 V DC |
| `outn` | output | DC reference for `outp` |
| `ibias` | input | 10 µA reference current into the block; the pin sits at the gate bias, 1.16 to 1.38 V |
| `vdd`, `vss` | supply | 1.71 to 1.89 V, a regulated analog rail |

`quadrupler_core` brings out the four top-pair gates and the four doubler gates
separately, `iref` for the mirror input, and `tail_i` and `tail_q` for the
buffer tails. `drive` has one output for each gate.

## Operating point

`python3 -m ottprim.blocks.study --operating-point` gives the DC operating point
with the inputs at 1.2 V and no signal. The last two corners lie outside the
specification's five.

| corner | gate bias V | mirror input V | `outp` V | `d` V | `s` V | buffer output V | buffer tail V | supply µA |
|---|---|---|---|---|---|---|---|---|
| tt | 1.264 | 0.847 | 1.203 | 0.522 | 0.568 | 1.333 | 0.432 | 429.8 |
| ss_hot_rclow | 1.159 | 0.803 | 1.189 | 0.454 | 0.505 | 1.301 | 0.444 | 429.5 |
| ss_hot_rchigh | 1.335 | 0.861 | 1.014 | 0.601 | 0.650 | 1.163 | 0.443 | 429.9 |
| ff_cold_rclow | 1.199 | 0.841 | 1.391 | 0.439 | 0.481 | 1.502 | 0.412 | 429.7 |
| ff_cold_rchigh | 1.378 | 0.900 | 1.224 | 0.590 | 0.630 | 1.371 | 0.411 | 429.9 |
| ss_cold_rclow | 1.207 | 0.872 | 1.219 | 0.419 | 0.460 | 1.325 | 0.382 | 429.6 |
| ff_hot_rchigh | 1.336 | 0.829 | 1.003 | 0.629 | 0.677 | 1.159 | 0.472 | 430.0 |

The gate bias moves with the resistor corner, because a fixed 10 µA flows
through the replica resistor. It is set 60 mV above the plan's 1.2 V, so that
`d` sits at 0.419 V at ss, -40 °C with low passives, where it is lowest. The
`hrr` bench runs at that crossing in a later issue.

## Results

Every figure in this table comes from `signoff run signoff/quadrupler.toml` on
the schematic twin (items NAME/schematic), at the five corners of the
specification and the four input amplitudes of the `hrr` bench. Each is the
worst over its points.

| row | limit | worst figure | where |
|---|---|---|---|
| out_4f0 | at least 20 mV | 81.9 mV | ss_hot_rclow, 100 mV |
| hrr_f0 | at least 30 dBc | 70.0 dBc | ss_hot_rchigh |
| hrr_2f0 | at least 20 dBc | 28.1 dBc | ss_hot_rclow, 100 mV |
| hrr_3f0 | at least 30 dBc | 73.8 dBc | ss_hot_rchigh |
| core_current | at most 500 µA | 438.9 µA | ff_cold_rclow |
| mc_hrr_f0, 40 samples at tt | at least 25 dBc | 28.6 dBc | sample 36 |
| d_margin (project row) | at least 0.40 V | 0.477 V | ff_cold_rclow |
| quad_phase (stretch) | within ±0.4° | -0.71° to +0.71°, missed at 9 of 20 points | ff_cold_rclow, 100 mV, and tt, 400 mV |
| quad_balance (stretch) | within ±0.05 dB | -0.032 to +0.049 dB | ss_hot_rchigh, 100 mV |
| out_offset (stretch) | at most 5 mV | 1.34 mV | ss_hot_rchigh |

The plan's own budgets hold on the schematic: 81.9 mV of 4f0 at ss_hot_rclow and
100 mV against 50 mV, a worst HRR at 2f0 of 28.1 dBc against 26 dBc, and 438.9
µA against 480 µA.

The stretch row `quad_phase` is missed. The network holds its phase only to
about ±0.6° over the RC spread, and the buffers add up to 0.5° as the amplitude
rises, which is the reason given above. The HRR at 2f0 stays above 28 dBc at
every corner and amplitude all the same. The stretch rows `direct_gain`,
`pn_degradation` and `area` are not measured yet, since their benches and the
layout come in later issues.

### Mismatch

The same run holds the project's rows over 40 fixed-seed samples of the kit's
device, resistor and capacitor mismatch.

| row | limit | worst of 40 | plan's budget |
|---|---|---|---|
| mc_hrr_f0 at tt (specification) | at least 25 dBc | 28.6 dBc | 27 dBc |
| mc_hrr_f0_ss at ss_hot_rclow | at least 25 dBc | 29.6 dBc | 27 dBc |
| mc_hrr_2f0_tt | at least 20 dBc | 25.7 dBc | 25 dBc |
| mc_hrr_2f0_ss | at least 20 dBc | 24.0 dBc | 25 dBc |
| mc_hrr_3f0_tt | at least 30 dBc | 30.6 dBc | 32 dBc |
| mc_hrr_3f0_ss | at least 30 dBc | 29.4 dBc, missed | 32 dBc |

The row `mc_hrr_3f0_ss` is missed by one sample of 40, at 100 mV, and stays in
`signoff/pending`. The budgets at 2f0 and 3f0 are missed too. Closing them
is the work of the next issue, which judges the matching of the sinks, the
buffers and the lattice resistors one by one.

### Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy, and
each must fail the row `hrr_2f0`.

| fault | change | HRR at 2f0 in the fault's run |
|---|---|---|
| `half_width_top_pair` | half B's top pair at 2 units per device instead of 4 | 5.8 to 8.8 dBc, all 20 points under 20 dBc |
| `qaf_resistor_0p6` | the p-leg resistor of section I2 at 0.6 times its value | 13.3 to 22.7 dBc, 14 of 20 points under 20 dBc |

The I2 resistor was chosen because its fault moves the quadrature at the core's
gates least of the eight lattice resistors, 2.2° to 3.5° against 4.2° to 14.8°
for the others (small-signal co-simulation at the five corners). It is the
hardest of them to catch, and it is caught.

## Sizing study

`python3 -m ottprim.blocks.study --report doc/sizing_study.md` runs three
sizings through the `hrr` bench at the five corners and writes
`doc/sizing_study.md`. It starts from the plan's probe values as far as the
primitives allow them, 60 µA buffer tails and 10 kΩ loads, which give only
43.2 mV of 4f0 at ss_hot_rclow and 100 mV. Tails of 80 µA give 76.2 mV, and
loads of 11.7 kΩ give 81.9 mV, at 438.9 µA.

## Measurement

The `hrr` bench (`benches/hrr.sp`) drives each leg of `inp`/`inn` at A peak
about 1.2 V and steps A through 100, 200, 300 and 400 mV in one transient. Each
step ramps over two periods. The first window starts 600 ns after start-up and
each later one 200 ns after its step. A window is 5 whole periods at a fixed
step of 25 ps, with a largest time step of 50 ps. `benches/hrr_post.py` takes
the FFT of each window with no window function and prints the figures once per
amplitude.

The figures were checked once against a second method. ngspice's own Fourier
analysis of the last period, printed by the same run, agreed with the FFT at 4f0
within 0.03 % and at each of the 119 spurs above 1 % of 4f0 within 0.38 dB, in
all 85 runs of the last sign-off (`python3 -m ottprim.analysis.fourier`, which
`make checks` runs with tolerances of 5 % and 1 dB). On four runs of an earlier
bench with 10-period windows (tt, ss_hot_rclow and two mismatch samples at tt),
windows of 10, 5 and 4 periods that end at the same step gave HRRs within 0.5 dB
of each other wherever the HRR was under 50 dBc.

| item | figure |
|---|---|
| one four-amplitude `hrr` run on one core, schematic | 25.8 s at tt, 19.9 s at ss_hot_rclow |
| devices that Magic will extract from `quadrupler` | 292 MOS fingers, 98 resistors and 212 MIM units, 602 in all (`python3 -m ottprim.blocks.quadrupler --count`) |
| `signoff run signoff/quadrupler.toml` on 8 cores | 5 min 13 s |

The count meets the plan's budget of 300 for transistors only. The dummy rings
of the MIM arrays add 150 units, which cost little simulation time. The bias
mirror alone has 180 fingers, because the library has no PMOS to fan the
reference out at a higher current.
