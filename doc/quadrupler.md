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

Each buffer is an `nfet_pair` of 2 units of two 5 µm by 0.6 µm fingers, 20 µm
per device, with a `res_array` load of two 2.85 µm by 50 µm units in series,
about 11.7 kΩ, on each side. Its tail is a leg of the core's bias mirror. Each
buffer output drives one top-pair gate and one doubler gate through its own
pair of MIM units (two 27.2 µm squares, about 3 pF per gate, in one `cap_array`
of four units). A `res_array` of two 1.41 µm by 46.18 µm units, about 22 kΩ,
holds each gate at the gate bias. The buffer keeps the plan's 20 µm per device,
so that its input capacitance stays small: 73 fF per phase at 100 mV in and
50 fF at 400 mV in. Its length of 0.6 µm and the wide bias resistors are there
for matching, which the section Mismatch below derives.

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
| I1 | 2 units of 2.85 µm by 27.12 µm in series, 6.46 kΩ | 2 units of 12.88 µm square, 679 fF | 1.38 |
| I2 | 2 units of 2.85 µm by 37.66 µm in series, 8.87 kΩ | 2 units of 2 µm square, the smallest, 18.5 fF | 0.05 |
| Q1 | 2 units of 2.85 µm by 55.86 µm in parallel, 3.25 kΩ | 4 units of 26.91 µm square, 5.86 pF | 5.99 |
| Q2 | 3 units of 2.85 µm by 35.58 µm in series, 12.59 kΩ | 2 units of 5.05 µm square, 108 fF | 0.43 |

`python3 -m ottprim.blocks.qaf --design` sized the network numerically against a
buffer load of 25 to 50 fF plus 10 fF of wiring per phase, over 0.70 to 1.40
times the nominal RC, with the kit's R and C models. The best sizing it found
held 0.61° and 0.089 dB at its own outputs, not the 0.2° and 0.03 dB that it
aims at, because the buffer's input capacitance swings with amplitude. The
resistors were then widened from 1.41 µm to 2.85 µm at the same values, for
matching, and four elements were moved by under 4 % in co-simulation with the
real drive and core, so that the phase at the core's gates starts low at
100 mV (-0.68° to +0.24° over the five corners) and rises through the buffers
with the amplitude (-0.05° to +0.91° at 400 mV). The network's model
now takes the longer buffers' load of 45 to 75 fF, and over it the network alone
reaches 1.00° and 0.105 dB (`python3 -m ottprim.blocks.qaf`), while the core's
gates hold 0.91° and 0.044 dB at the five corners and four amplitudes. Its input
impedance is 533 to 671 Ω per leg at f0, and it holds 13.3 pF of MIM in all.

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
| tt | 1.264 | 0.847 | 1.203 | 0.522 | 0.568 | 1.333 | 0.427 | 429.8 |
| ss_hot_rclow | 1.159 | 0.803 | 1.189 | 0.454 | 0.505 | 1.301 | 0.435 | 429.5 |
| ss_hot_rchigh | 1.335 | 0.861 | 1.014 | 0.601 | 0.650 | 1.163 | 0.434 | 429.9 |
| ff_cold_rclow | 1.199 | 0.841 | 1.391 | 0.439 | 0.481 | 1.502 | 0.410 | 429.7 |
| ff_cold_rchigh | 1.378 | 0.900 | 1.224 | 0.590 | 0.630 | 1.371 | 0.410 | 429.9 |
| ss_cold_rclow | 1.207 | 0.872 | 1.219 | 0.419 | 0.460 | 1.325 | 0.380 | 429.6 |
| ff_hot_rchigh | 1.336 | 0.829 | 1.003 | 0.629 | 0.677 | 1.159 | 0.464 | 430.0 |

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
| out_4f0 | at least 20 mV | 66.6 mV | ss_hot_rclow, 100 mV |
| hrr_f0 | at least 30 dBc | 67.5 dBc | ss_hot_rchigh |
| hrr_2f0 | at least 20 dBc | 27.5 dBc | tt, 400 mV |
| hrr_3f0 | at least 30 dBc | 71.1 dBc | ss_hot_rchigh |
| core_current | at most 500 µA | 438.5 µA | ff_cold_rclow |
| mc_hrr_f0, 40 samples at tt | at least 25 dBc | 31.5 dBc | sample 17 |
| d_margin (project row) | at least 0.40 V | 0.472 V | ff_cold_rclow |
| quad_phase (stretch) | within ±0.4° | -0.68° to +0.91°, missed at 8 of 20 points | ff_cold_rclow, 100 mV, and tt, 400 mV |
| quad_balance (stretch) | within ±0.05 dB | -0.009 to +0.044 dB | ss_hot_rchigh |
| out_offset (stretch) | at most 5 mV | 1.27 mV | ss_hot_rchigh |

The plan's own budgets hold on the schematic: 66.6 mV of 4f0 at ss_hot_rclow and
100 mV against 50 mV, a worst HRR at 2f0 of 27.5 dBc against 26 dBc, and 438.5
µA against 480 µA.

The stretch row `quad_phase` is missed. The network holds its phase only to
about ±0.6° over the RC spread, and the buffers add up to 0.7° as the amplitude
rises, so the network is centred low. The HRR at 2f0 stays above 27.5 dBc at
every corner and amplitude all the same. The stretch rows `direct_gain`,
`pn_degradation` and `area` are not measured yet, since their benches and the
layout come in later issues.

### Dynamic range

The `amplitude` bench (`benches/amplitude.sp`) sweeps A from 50 to 450 mV in
steps of 25 mV at the five corners and prints, for each binding row, the range
of A over which it holds. It judges no row, so it runs only through `signoff sim
signoff/quadrupler.toml amplitude --schematic`. Every binding row holds over the
whole sweep at every corner, except out_4f0 at ss_hot_rclow and ss_hot_rchigh,
where the 4f0 is 15.7 mV and 19.9 mV at 50 mV and holds from 75 mV. The lowest HRR
at 2f0 of the sweep is 23.2 dBc at ss_hot_rclow and 50 mV.

![HRR and 4f0 against amplitude](hrr_amplitude.png)

`python3 -m ottprim.analysis.amplitude --plot doc/hrr_amplitude.png --runs
build/signoff/quadrupler.sim.amplitude/spec/amplitude` draws the plot from those
runs.

### Sensitivity to quadrature error

The `phase_error` bench (`benches/phase_error.sp`, generated by `python3 -m
ottprim.analysis.phase_error --deck benches/phase_error.sp`) drives `drive` and
`quadrupler_core` from ideal quadrature sources at 0.85 times A, the network's
gain, and steps a phase error of Q against I from -5° to +5° and an imbalance
from -1 dB to +1 dB. It runs through `signoff sim signoff/quadrupler.toml
phase_error --schematic --corner tt,ss_hot_rclow`.

| corner | A | 2f0 per degree | 2f0 per dB at the buffer inputs |
|---|---|---|---|
| tt | 100 mV | 6.56 mV | 1.69 mV |
| tt | 400 mV | 8.65 mV | 1.42 mV |
| ss_hot_rclow | 100 mV | 4.71 mV | 0.97 mV |
| ss_hot_rclow | 400 mV | 6.71 mV | 1.16 mV |

An imbalance at the buffer inputs costs far less than the plan's 6.9 mV per dB
for a directly driven core, because the limiting buffers cut it: 1 dB at their
inputs is 0.47 to 0.62 dB at the core's gates at 100 mV and under 0.05 dB at
400 mV, where it turns into 0.35° to 0.39° of phase instead.

The figure per degree was compared once with a second simulation. At
ss_hot_rclow and 100 mV the whole block, with its real network, gives 66.63 mV of
4f0 and 28.33 dBc at 2f0 with a quadrature error of -0.523° and -0.009 dB, which
is 4.88 mV of 2f0 per degree against the bench's 4.71 mV (`python3 -m
ottprim.analysis.phase_error --block build/signoff/quadrupler/spec/hrr --runs
build/signoff/quadrupler.sim.phase_error/spec/phase_error`, tolerance 1.5 times
either way). The hand model that the issue proposed, the I-only and Q-only 2f0
terms measured apart and rotated by hand (`--second`), gives 2.36 mV per degree,
half the bench's figure, and 7.8 mV per dB against 0.97 mV. It is kept as a
listed miss in `signoff/pending` and as an expected failure in
`tests/test_phase_error.py`. It leaves out any 2f0 that needs I and Q at once,
which is the likely cause but has not been checked.

![HRR at 2f0 against phase error and imbalance](hrr_phase_error.png)

### Supply current

`python3 -m ottprim.analysis.supply_current --report doc/supply_current.md` runs the
schematic at the five corners with the `hrr` drive and reads every leg of the bias
mirror apart. The worst total is 438.54 µA at ff_cold_rclow and 400 mV, of which the
two tail sinks take 122.3 µA each, the buffer tails 81.5 µA each, the reference leg
20.4 µA and the `ibias` branch 10.2 µA. Each leg reads 1 % to 2 % above its 10 µA
units because the `ibias` branch itself reads 10.06 to 10.20 µA in the window; see
Known weaknesses.

## Mismatch

The same sign-off run holds the project's rows over 40 fixed-seed samples of the
kit's device, resistor and capacitor mismatch.

| row | limit | worst of 40 | plan's budget |
|---|---|---|---|
| mc_hrr_f0 at tt (specification) | at least 25 dBc | 31.5 dBc | 27 dBc |
| mc_hrr_f0_ss at ss_hot_rclow | at least 25 dBc | 29.2 dBc | 27 dBc |
| mc_hrr_2f0_tt | at least 20 dBc | 25.2 dBc | 25 dBc |
| mc_hrr_2f0_ss | at least 20 dBc | 26.0 dBc | 25 dBc |
| mc_hrr_3f0_tt | at least 30 dBc | 34.1 dBc | 32 dBc |
| mc_hrr_3f0_ss | at least 30 dBc | 32.8 dBc | 32 dBc |

Every row and every budget of the plan holds. Before the resizing below, the
worst at ss_hot_rclow was 29.6, 24.0 and 29.4 dBc at f0, 2f0 and 3f0, and
`mc_hrr_3f0_ss` was missed by one sample.

### Sensitivities

Each figure below is the change of one output spur at ss_hot_rclow and 100 mV,
where the 4f0 is least (66.6 mV), for one deliberate error added to the bench by
an ideal element on an inner node: a current into a `d` node or a buffer tail, a
resistor across a buffer load or a bias resistor, or a current into a gate
through its bias resistor for a threshold shift. The spread is the 1 sigma that
the kit's mismatch gives that error, from the Pelgrom value of the pair or from
the matching rows below.

| error | 2f0 | f0 | 3f0 | spread, 1 sigma | 2f0 at 1 sigma |
|---|---|---|---|---|---|
| one tail sink 1 % high | 0.052 mV | | | 0.39 % between the sinks | 0.02 mV |
| one buffer tail 1 % high | 0.367 mV | | | 0.53 % between the tails | 0.19 mV |
| top pair, 1 mV of offset | 0.322 mV | 0.669 mV | 0.394 mV | 0.66 mV | 0.21 mV each half |
| doubler, 1 mV of offset | 0.336 mV | 0.441 mV | 0.306 mV | 0.93 mV | 0.31 mV each half |
| buffer pair, 1 mV of offset | 0.004 mV | 0.268 mV | 0.213 mV | 1.55 mV | |
| quadrature, 1° (phase_error bench) | 4.71 mV | | | 0.082° in the network, 0.032° in the buffers | 0.39 and 0.15 mV |

### Derivation of the matching limits

The 2f0 under mismatch is the nominal 2f0, which the network's phase error leaves,
plus a random part. At ss_hot_rclow and 100 mV the nominal part is 2.56 mV (28.3
dBc). The plan's budget of 25 dBc over 40 samples allows 3.75 mV. Adding the
random part in quadrature, the worst of 40 samples may carry 2.74 mV of it, and
at about 2.5 sigma for the worst of 40 that is 1.1 mV at 1 sigma. The same 1.1 mV
follows from the row's 20 dBc less the plan's 2 dB for layout, with the nominal
part added in full. The top pairs and the doublers, sized by the plan, take
0.53 mV of it in quadrature. The rest, 0.96 mV, is shared out as follows, and
each share over its sensitivity gives the row's limit.

| row | share of 2f0, 1 sigma | sensitivity | limit |
|---|---|---|---|
| lattice_phase_match | 0.55 mV | 4.71 mV per degree | sigma at most 0.11° |
| buffer_phase_match | 0.45 mV | 4.71 mV per degree | within ±0.28° at 3 sigma |
| buffer_gain_match | 0.35 mV | 5.9 mV per dB at the gates (the tails' effect on gain) | within ±0.18 dB at 3 sigma |
| tail_match | 0.35 mV | 0.367 mV per % | within ±2.9 % at 3 sigma |
| lattice_balance_match | 0.30 mV | 0.97 mV per dB at the buffer inputs (phase_error bench) | sigma at most 0.3 dB by the derivation; the row holds 0.05 dB |
| sink_match | 0.10 mV | 0.052 mV per % | within ±5.8 % at 3 sigma |

The buffers' gain and their tails share one budget, since the tails set most of
the gain. The shares add to 0.85 mV in quadrature and leave 0.44 mV for the
coupling capacitors and the rest. Each limit is the quotient rounded down. The
row lattice_balance_match keeps the tighter 0.05 dB that it was given before the
derivation took in how the buffers cut an imbalance at their inputs. The sink limit is far looser than the 1 % at 3
sigma that the second review asked (case R1), because the bypass at `d` and the
class-C doubler make the output's 2f0 almost blind to the sink current: 0.052 mV
per % here against 0.29 mV per % in the review's probe with ideal drive.

| row | bench | figure over 40 samples at tt | limit |
|---|---|---|---|
| sink_match | `sinks`, core with both `d` nodes held at 0.45 V | 1.18 % (mean ± 3 sigma) | ±5.8 % |
| tail_match | `sinks` | 1.58 % | ±2.9 % |
| buffer_gain_match | `buffers`, both buffers fed alike, AC at f0 | 0.091 dB | ±0.18 dB |
| buffer_phase_match | `buffers` | 0.097° | ±0.28° |
| lattice_phase_match | `lattice`, network into the real buffers, AC at f0 | sigma 0.082° | 0.11° |
| lattice_balance_match | `lattice` | sigma 0.0023 dB | 0.05 dB |

Two rows missed their shares before the resizing. The lattice phase spread was
0.175° with resistors of 1.41 µm width, whose heads dominate their mismatch; at
2.85 µm and twice the length each resistor's sigma halves, from 0.26 % to 0.40 %
down to 0.12 % to 0.18 %. The buffer phase spread was 0.29° at 3 sigma with bias
resistors of 0.35 µm width (0.86 % at 1 sigma), which shunt the gates; 1 % on one
bias resistor moves the quadrature by 0.037°. At 1.41 µm width they hold 0.19 %.
The buffer pairs went from 0.3 µm to 0.6 µm length, which takes their offset from
2.45 mV to 1.55 mV at 1 sigma and the worst HRR at 3f0 at ss_hot_rclow from 29.4
to 31.9 dBc, at the cost of 14 % of the 4f0 there.

The sink spread was checked by hand (`python3 -m ottprim.analysis.sink_match`,
which `make checks` runs). Each leg of 12 units holds 24 independent fingers of
8 µm by 2 µm, whose threshold spread the kit gives by Pelgrom's law, and gm/Id of
one unit is 16.3 per volt in the sinks bench at tt. That gives 0.404 % at 1 sigma
for the difference of the two sinks, against 0.386 % from the 40 samples, a ratio
of 0.95. The check fails outside 0.6 to 1.4.

### Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy, and
each must fail the row `hrr_2f0`. Both are caught in the last run.

| fault | change | HRR at 2f0 in the fault's run |
|---|---|---|
| `half_width_top_pair` | half B's top pair at 2 units per device instead of 4 | 5.0 to 9.3 dBc, all 20 points under 20 dBc |
| `qaf_resistor_0p6` | the p-leg resistor of section I2 at 0.6 times its value | 5.5 to 13.8 dBc, all 20 points under 20 dBc |

The I2 resistor was chosen because its fault moved the quadrature at the core's
gates least of the eight lattice resistors, 2.2° to 3.5° against 4.2° to 14.8°
for the others, in a small-signal co-simulation at the five corners with the
network of the first sizing. It was the hardest of them to catch.

## Sizing study

`python3 -m ottprim.blocks.study --report doc/sizing_study.md` runs four
sizings through the `hrr` bench at the five corners and writes
`doc/sizing_study.md`. It starts from the plan's probe values as far as the
primitives allow them, 60 µA buffer tails and 10 kΩ loads, which give only
42.5 mV of 4f0 at ss_hot_rclow and 100 mV. Tails of 80 µA give 75.2 mV, and
loads of 11.7 kΩ give 80.8 mV, at 438.7 µA. Buffer pairs of 0.6 µm length, for
matching, bring it back to 66.6 mV.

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
within 0.03 % and at each of the 93 spurs above 1 % of 4f0 within 0.30 dB, in
all 85 runs of the last sign-off (`python3 -m ottprim.analysis.fourier`, which
`make checks` runs with tolerances of 5 % and 1 dB). On four runs of an earlier
bench with 10-period windows (tt, ss_hot_rclow and two mismatch samples at tt),
windows of 10, 5 and 4 periods that end at the same step gave HRRs within 0.5 dB
of each other wherever the HRR was under 50 dBc.

| item | figure |
|---|---|
| one four-amplitude `hrr` run on one core, schematic | 24.3 s at tt, 18.8 s at ss_hot_rclow |
| devices that Magic will extract from `quadrupler` | 292 MOS fingers, 98 resistors and 212 MIM units, 602 in all (`python3 -m ottprim.blocks.quadrupler --count`) |
| `signoff run signoff/quadrupler.toml` on 8 cores, with the matching benches | 6 min 14 s of spec, plus the faults |
| `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), at the first sizing | 1684 s (28 min), while other runs loaded the machine's other cores |
| the same, with the matching benches and rows (commit f52161b) | 1319 s (22 min); the quadrupler's spec took 977 s and its faults 121 s |

The count meets the plan's budget of 300 for transistors only. The dummy rings
of the MIM arrays add 150 units, which cost little simulation time. The bias
mirror alone has 180 fingers, because the library has no PMOS to fan the
reference out at a higher current.

## Known weaknesses

The block's bias settles slowly. In a run of the first sizing that held 400 mV
for 5.5 µs at tt, the top-pair gates' DC level rose by about 18 mV, and out_4f0
and the supply current crept upward with it, with a time constant of about 3 µs,
toward about 195.5 mV and 445.7 µA where the `hrr` bench reads 189.7 mV and
437.5 µA. That is far longer than the bench's 600 ns of settling. The HRR at
2f0 of the `amplitude` bench, whose windows come later, differs from the `hrr`
bench's by under 0.6 dB, and no row is near its limit for this, but out_4f0 and
idd read about 3 % and 2 % low.

The slow mode lives on the `ibias` node, which carries the gate bias to all eight
gates through their bias resistors and coupling capacitors and which only the
replica resistor and the mirror's input drive. In a run at tt that held 400 mV
for 5 µs, 4f0, the supply current and the top-pair gates' mean level rose from
187.4 mV, 435.7 µA and 1.2717 V at 1 µs to 192.5 mV, 443.1 µA and 1.2833 V at
5 µs. With the `ibias` node held instead by an ideal source at its 1.264 V
operating point, all three stood still from 1 µs on, at 182.6 mV, 421.5 µA and
1.2649 V. What moves the node under drive has not been traced. The `ibias`
branch also reads 10.06 to 10.20 µA in the supply-current windows instead of
10 µA; with reltol at 1e-5 a scratch run read 10.02 to 10.03 µA, so part of that
excess may be numerical. No fix is drawn yet.

The sink limit of the matching rows is looser than the review asked, for the
reason given in the derivation, and the hand rotation of the `phase_error`
bench misses by a factor of 2, as above.
