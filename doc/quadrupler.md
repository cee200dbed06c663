# Quadrupler

The quadrupler takes a 50 MHz differential clock and gives 200 MHz at 1.8 V. It
follows the sub-harmonic-mixing quadrupler of the thesis "A V-band Frequency
Quadrupler with Spur Cancellation and Conversion Gain Enhancement" (sections 3.2
and 3.4), scaled down in frequency and built with resistive loads. This page
describes the block as drawn from the primitives and as signed off on Magic's
extraction. Where a figure is a schematic figure, the text says so.

## Design

The top cell `quadrupler` holds three cells, each made only of the primitives'
own instances. Their sizes live in `ottprim/blocks/quadrupler.py` and
`ottprim/blocks/qaf.py`, and the templates in `templates/` render them.

| cell | contents |
|---|---|
| `qaf` | RC quadrature all-pass network, two first-order lattice sections per path, from `inp`/`inn` to the four phases I+, Q+, I- and Q- |
| `drive` | one differential buffer per path, eight coupling capacitors, one per core gate, the eight gate bias resistors, the replica resistor that sets the gate bias and the follower that copies it onto the resistors |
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
| bias mirror | `mirror` | 1 input unit and 42 output units of one 16 µm by 2 µm finger each, legs of 12, 12, 8, 8 and 2 units |
| `d` bypass, each half | `cap_array` | 4 units of 25 µm by 25 µm, about 5.1 pF |

One n-channel mirror fans the 10 µA of `ibias` out to every sink; the only
p-channel devices of the block are the gate bias follower's load. Its input unit carries `ibias`, and each output unit carries 10 µA. The
legs sink 120 µA from each `d` node, 80 µA from each buffer tail and 20 µA
through the reference leg. The reference leg carries 1/12 of the 240 µA core
current through 12 times `R_L`, so `outn` sits at the DC level of `outp`.

### Drive

Each buffer is an `nfet_pair` of 2 units of two 5 µm by 0.6 µm fingers, 20 µm
per device, with a `res_array` load of two 2.85 µm by 50 µm units in series,
about 11.7 kΩ, on each side. Its tail is a leg of the core's bias mirror. Each
buffer output drives one top-pair gate and one doubler gate through its own
pair of MIM units (two 19.2 µm squares, about 1.47 pF per gate, in a bare
`cap_array` of its own). A `res_array` of two 1.41 µm by 46.18 µm units, about 22 kΩ,
holds each gate at the gate bias. The buffer keeps the plan's 20 µm per device,
so that its input capacitance stays small: 73 fF per phase at 100 mV in and
50 fF at 400 mV in. Its length of 0.6 µm and the wide bias resistors are there
for matching, which the section Mismatch below derives.

The 10 µA reference flows from the `ibias` pin through the replica resistor, two
0.35 µm by 20 µm units of about 42 kΩ, into the bias mirror's input. The pin
therefore sits at the mirror's input voltage plus 0.42 V, which follows the
threshold of the mirror's devices and not VDD, as finding D4 of the design review
asks. A unity-gain amplifier copies it onto the node `gbias`, which holds the
eight gate bias resistors and a `cap_array` of two 20 µm units as bypass. The
amplifier's input pair is an `nfet_pair` of two units of two 4 µm by 1 µm
fingers, its load a `pfet_pair` of low-threshold p-channel devices of the same
size, and its tail a `res_array` like the replica, about 13 µA. The gates' DC
current therefore returns through the amplifier and not through the mirror's
input (section Settling). The external source at `ibias` must work with VDD - 1.38 V
across it, 0.33 V at 1.71 V, because the pin sits highest at -40 °C with high passives.

### Quadrature network

| section | resistor, each leg | capacitor, each leg | ω0·R·C at tt |
|---|---|---|---|
| I1 | 2 units of 2.85 µm by 27.12 µm in series, 6.46 kΩ | 2 units of 12.88 µm square, 679 fF | 1.38 |
| I2 | 2 units of 2.85 µm by 37.66 µm in series, 8.87 kΩ | 2 units of 2 µm square, the smallest, 18.5 fF | 0.05 |
| Q1 | 2 units of 2.85 µm by 55.86 µm in parallel, 3.25 kΩ | 4 units of 26.91 µm square, 5.86 pF | 5.99 |
| Q2 | 3 units of 2.85 µm by 36.04 µm in series, 12.75 kΩ | 2 units of 5.05 µm square, 108 fF | 0.44 |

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
After extraction the phase at the core's gates sat 0.2° to 1.1° high over the
corners, so the Q2 resistor grew by 1.3 %, from 35.58 µm to 36.04 µm, which
centres it at -0.56° to +0.43° on the extracted block. The network alone, without
the layout's wiring, now reaches 1.57° and 0.129 dB over the same spread.

## Ports

| pin | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential clock, each leg 100 to 400 mV peak about 1.2 V. The legs must be balanced. 0.5 dB of amplitude imbalance or 5° of phase skew between them fails hrr_f0 at tt. |
| `outp` | output | 4f0 output, at 1.00 to 1.39 V DC. The rows are held with `outp` and `outn` unloaded. 600 fF on each output fails out_4f0 at ss_hot_rclow and 100 mV. |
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
`hrr` bench on the extracted compact floorplan gives 0.437 V there at its lowest (section
Corner crossings). This table is a schematic table, from the sizes before the
layout.

## Layout

Python generators in `ottprim/blocks/` write the Magic Tcl of each cell:
`qaf_layout.py`, `drive_layout.py`, `core_layout.py` and `top_layout.py`, on the
floorplan helpers of `floorplan.py`. Each primitive instance is its own Magic cell,
drawn by the primitive's generator at the instance's size and named as its
subcircuit, so every pair and resistor array keeps its ring and dummies. `make
layouts` draws them into `build/gds/`, and Magic's rule check must find no error.
`make floorplan` draws the image below from the GDS.

![Floorplan of the quadrupler](quadrupler_floorplan.png)

### Floorplan

Each half of the core is a row and each buffer's four gates a column. Half A's
row lies above the block's middle line and half B's, its point image, below it:
a turn of 180° about the centre maps half A onto half B and the I column onto
the Q column. The drive's Q path is the mirror image of its I path about the
block's axis, so that both buffers take their inputs from the network above.

| | left column, I buffer | right column, Q buffer |
|---|---|---|
| half A | `doubler_a`, gates `dap` and `dan` | `top_a`, gates `tap` and `tan` |
| half B | `top_b`, gates `tbp` and `tbn` | `doubler_b`, gates `dbp` and `dbn` |

Outwards from each pair lie its two gate bias resistors, its two coupling
arrays and the buffer. Each gate has its own bare `cap_array` of two 19.2 µm
units. A gate's array and its twin's stand above and below the pair's axis as
mirror images, their top plates gathered on a metal 5 bar that runs straight to
the gate's strap. The buffer sits between its half A and half B arrays, its pair
across the middle line with one load above and one below. Its outputs run up
and down two metal 3 buses of the same span to the arrays' bottom plates, so
each buffer output reaches its two arrays over routes that mirror each other
about the middle line. No gate route crosses the block.

Each half's tail node `s` joins its top pair and its doubler across the gap
between the columns. `outp` joins the two top pairs' drains on a bus along the
middle line and runs down the block's axis, between the two `d` tracks, to a
channel under the rows. The bias mirror, the load, the reference and the two
bare 5 pF bypasses sit under that channel. The channel's metal 4 tracks run, from
the top, `d`, the buffer tails, the supply, `outp`, `outn` and `iref`.

The `drive` cell has a hole where the core's pairs sit. Its I and Q halves are
joined above the core, where the replica, the gate bias follower and the bias
bypass stand in a row over the supply, `gbias` and `ibias` tracks. The network
sits above the drive, shifted so that its `ip` route steps as far to the I
buffer as its `qp` route steps the other way to the Q buffer. Its I outputs lie
18.3 µm apart and its Q outputs 27.5 µm, so the `in` and `qn` routes differ by
9.2 µm. With the network 2.7 µm further right, where the routes match only on
average, the `hrr` bench at tt read 0.53° to 0.63° of quadrature error instead
of 0.40° to 0.48°.

| cell | size | area | extraction | devices |
|---|---|---|---|---|
| `qaf` | 348.4 µm by 276.6 µm | 96,360 µm² | R and C | 38 |
| `drive` | 228.4 µm by 183.1 µm | 41,821 µm² | C | 62 |
| `quadrupler_core` | 299.0 µm by 206.5 µm | 61,747 µm² | C | 126 |
| `quadrupler` | 357.2 µm by 528.2 µm | 188,650 µm² | C | 226 |

The areas are the bounding boxes that sign-off reports; the cells `drive` and
`quadrupler_core` overlap, since the core's pairs sit in the drive's hole and its
channel runs under the drive's buffers. The device counts are LVS's, after
parallel devices are merged. Magic extracts 202 MOS fingers, 102 resistors and
130 MIM units from `quadrupler`, 434 devices in all, as `python3 -m
ottprim.blocks.quadrupler --count` predicts. The coupling, bypass and bias bypass
arrays carry no dummy units, which took 82 MIM units out of the block. The
network's lattice arrays keep their rings of dummies, since the quadrature rests
on their ratios.

The extracted block's fingers set the time of every run, so two earlier changes
cut them from 324. Each row of a pair or mirror ends in a one-finger dummy, which
took 36 fingers. Each unit of the bias mirror is one finger of 16 µm by 2 µm
instead of two of 8 µm, the same area and current a unit with half the fingers,
which took 86 more. The mirror's rows are then too wide for its ring's sides and
too tall for its top and bottom to reach every source and drain within the kit's
15 µm latch-up distance (LU.2), so `mosrows` draws a p-tap strip between the two
rows, joined to the ring in local interconnect.

### Wiring

A gate's wiring is every extracted capacitance on its net except that to the
buffer output that drives it, which lies across its coupling capacitor. A buffer
output's wiring is every capacitance on its net except that to the two gates it
drives. The figures below come from `signoff extract signoff/quadrupler.toml
quadrupler` at commit ed505f5, summed over the C cards of the top cell.

| nets | wiring | budget | twins differ by |
|---|---|---|---|
| top-pair gates `tap`, `tan`, `tbp`, `tbn` | 43.7 to 43.9 fF | 70 fF | 0.02 and 0.17 fF |
| doubler gates `dap`, `dan`, `dbp`, `dbn` | 34.8 to 35.3 fF | 70 fF | 0.47 and 0.02 fF |
| buffer outputs `i_p`, `i_n`, `q_p`, `q_n` | 57.4 to 57.8 fF | 60 fF | 0.44 fF in each buffer |
| `d_a` and `d_b` | 422.4 and 421.4 fF | | 1.02 fF |

Both halves carry the same figures within 0.3 fF. Most of a gate's wiring now
lies inside its pair: 7.5 to 11.2 fF to the tail node, 4.8 to 6.7 fF to its twin
and, on a top-pair gate, 14.5 fF to `outp`. Another 12.6 to 14.8 fF goes to
ground. Most of a buffer output's lies in its two arrays' bottom plates, 43 fF to
ground.

The network's outputs load the buffers' inputs as follows. The drive's input
tracks carry 23.1 to 23.3 fF on each of the four inputs, and the routes across
the channel 1.9 fF on `ip` and `qp`, 3.3 fF on `in` and 4.0 fF on `qn`. The
network's own wiring differs between its paths, 8.2 fF on each I output and
16.0 fF on each Q output, from `signoff extract signoff/quadrupler.toml qaf`. In all, `ip` and `in` carry 33.4 and 34.7 fF and
`qp` and `qn` 41.0 and 43.1 fF.

### Twins

The layout keeps each net and its twin under the same wiring, because the
extracted block showed how little the cancellation forgives. 10 fF more on one
gate than on its twin took the HRR at f0 from 90 to 31 dBc in a scratch run of
the schematic at tt. These measures hold the twins together:

| measure | where |
|---|---|
| The pair's second row is the first mirrored about the line between them, with A and B swapped, and its straps mirror each other about the middle. `ga` and `gb` extract to 40.18 fF each in the library pair. | `mosrows.draw(..., swap=...)`, `nfet_pair` |
| The mirror's legs are ordered as twins on both rows and on the straps, with the reference leg at the edge of the cascode row, away from the buffer tails. | `mirror.orders` |
| Half B is drawn as half A through a frame turned by 180°, and the drive's Q path as its I path through a mirror frame. | `floorplan.Frame`, `core_layout.draw_half`, `drive_layout.draw_quadrant` |
| Each resistor's stub to its gate runs up past both its own route and its twin's, so both stubs have the same length and cross the other's route once. | `drive_layout.draw_quadrant` |
| Both `d` tracks run the same span down the middle, either side of `outp`, though `d_b`'s pair lies in the lower row. | `core_layout.draw` |
| Each `d` track runs in the channel beside its own side's buffer tail, and the supply track lies between the tails and the outputs. A tail beside `outp` and the other beside `outn` add their 2f0 in the output, since the two tails carry it in antiphase: a draft with `outp` beside `tail_i` (5.9 fF) and `outn` two tracks below `tail_q` (4.1 fF) read a worst HRR at 2f0 of 23.3 dBc at tt in the `hrr` bench, against 27.5 dBc with the order above at commit f871121. | `core_layout.channel` |

The MIM arrays' dummies no longer hang on the bottom plate: the active plates
have their own sheet, which cut the buffer outputs' capacitance to ground from 215
to 67 fF on the first layout.

Every source of the bias mirror's devices is strapped to ground along the rows.
Beside each source column a metal 1 strap runs through the unit gap, down to the
ring and up to the tap strip, and the strip carries metal 1 and metal 2 from one
side of the ring to the other. The legs' ground current of about 420 µA therefore
returns through 43 parallel straps, not only along the row's `vss` track to its
ends, and the input unit's source no longer sits above the output units'.

The block, the drive and the core are signed off with their wiring capacitance
only, because Magic's resistance extraction meshes the large `vss` sheets and
rings. The network keeps R and C, since its wiring sits in series with its
lattice resistors. With R, `signoff extract` gives 97,647 resistors for
`quadrupler` at commit 2ed778b, 95,970 of them on `vss`, and 32,107 for the core,
against 83,488 and 17,838 before the straps at commit c806c2f. An earlier layout
with 198,710 resistors ran one `hrr` run to 81 ns of its 1600 ns in 94 minutes on
one core, and one run of the `direct` bench, which holds two cores, ran for over
13 minutes at tt before it was stopped. You can run the `sinks` bench on the core
with R and C through `signoff/sinks_rc.toml`, which CI does not run. The table
gives it at tt for the layouts before and after the straps, and for the core of the compact floorplan. The nominal columns
are single runs, and the matching columns give the end of mean ± 3 sigma over 40
samples that lies farther from zero.

| extraction, layout | tail sinks `d_a`, `d_b` | buffer tails `tail_i`, `tail_q` | sink mismatch | tail mismatch | sink_match, 40 samples | tail_match, 40 samples |
|---|---|---|---|---|---|---|
| C, c806c2f and 2ed778b | 119.93 µA, 119.93 µA | 79.955 µA, 79.955 µA | 0.000 % | 0.000 % | 1.126 % | -1.417 % |
| R and C, c806c2f | 122.41 µA, 122.34 µA | 81.562 µA, 81.517 µA | 0.053 % | 0.055 % | 1.162 % | 1.417 % |
| R and C, 2ed778b | 120.06 µA, 120.04 µA | 80.056 µA, 80.049 µA | 0.013 % | 0.009 % | 1.134 % | -1.404 % |
| R and C, d8781ff, the compact floorplan | 120.07 µA, 120.06 µA | 80.066 µA, 80.059 µA | 0.011 % | 0.008 % | 1.301 % | -1.382 % |

The schematic twin gives each pair and mirror device the drain and source
junctions of its drawn diffusion. `ottprim/primitives/junctions.py` takes the
strip widths from `mosrows`' copy of Magic's generator, and a two-finger unit's
device carries the sum of its two fingers, which is how the kit's models read ad,
as, pd and ps with nf = 2. `tests/test_junctions.py` holds ngspice to that for the
n-channel and p-channel devices. Each perimeter includes the gate edges, as Magic
writes it. LVS does not compare the areas, so `python3 -m ottprim.checks.junctions
--schematic build/spice/CELL.spice --extracted build/extracted/CELL.spice CELL`
compares the twin with `signoff extract` net by net. It finds every net of
`quadrupler`, `nfet_pair` and `mirror` in agreement. The table gives the 4f0 of
the `hrr` bench with `--samples 0`, on the twin before the junctions (commit
c806c2f), on the twin with them (commit 7abbaea) and on the extracted block,
whose layout the two commits share.

| corner | input | twin, c806c2f | twin, 7abbaea | extracted | twin over extracted, 7abbaea |
|---|---|---|---|---|---|
| tt | 100 mV | 98.2 mV | 87.3 mV | 40.1 mV | 6.8 dB |
| tt | 200 mV | 152.3 mV | 134.7 mV | 74.4 mV | 5.2 dB |
| tt | 300 mV | 168.7 mV | 149.2 mV | 88.5 mV | 4.5 dB |
| tt | 400 mV | 177.3 mV | 156.4 mV | 96.9 mV | 4.2 dB |
| ss_hot_rclow | 100 mV | 61.4 mV | 53.2 mV | 22.9 mV | 7.3 dB |
| ss_hot_rclow | 200 mV | 111.0 mV | 95.9 mV | 51.0 mV | 5.5 dB |
| ss_hot_rclow | 300 mV | 126.4 mV | 108.9 mV | 63.6 mV | 4.7 dB |
| ss_hot_rclow | 400 mV | 134.1 mV | 114.9 mV | 70.9 mV | 4.2 dB |

The junctions explain 1.0 to 1.1 dB of the gap at tt and 1.3 dB at ss_hot_rclow,
about a seventh of it at 100 mV. The rest is wiring capacitance, which the twin
does not hold, so the twin does not yet predict the extracted 4f0 within 1 dB.
Scratch runs on the twin of 7abbaea, flattened and given extracted capacitors,
show what it would need. With every capacitor of the extraction, its 4f0 came
within 0.04 dB of the extracted block at every point of the table. With the
eight gates' extracted capacitance alone, each gate's capacitors to the other
gates kept and the rest lumped to ground, it stayed 1.6 to 1.7 dB high at 100
mV. With the capacitance of 22 signal nets it came within 0.5 dB at every point.
These nets are the eight gates, the four buffer outputs, the network's four
outputs, `outp`, `outn` and each half's tail node and `d`. Each kept its
capacitors to the other 21 and had the rest lumped to ground.

On the compact floorplan the gap is smaller, because the gates and buffer
outputs carry less wiring. The twin's runs come from `signoff sim
signoff/quadrupler.toml hrr --corner tt,ss_hot_rclow --schematic --samples 0`
and the extracted ones from `signoff run signoff/quadrupler.toml`, both at commit
99219a0.

| corner | twin, 100 to 400 mV | extracted, 100 to 400 mV | twin over extracted |
|---|---|---|---|
| tt | 87.3, 134.7, 149.2, 156.4 mV | 48.7, 88.1, 102.3, 110.0 mV | 5.1, 3.7, 3.3, 3.1 dB |
| ss_hot_rclow | 53.2, 95.9, 108.9, 114.9 mV | 28.2, 61.1, 73.9, 80.3 mV | 5.5, 3.9, 3.4, 3.1 dB |

The layout check, `python3 -m ottprim.checks.layout --block NAME`, finds every
pair, mirror and resistor array of a block in its GDS and judges its ring and
dummies; `make layout-check` runs it on the four library cells and the four
block cells, 50 items in all. A `pfet_pair` is judged in its n-tap ring, whose
dummies sit on `vdd`.

## Results

The extracted figures come from `signoff run signoff/quadrupler.toml` at commit
99219a0, the compact floorplan with the decks' voltage tolerance of 0.1 µV, which simulates Magic's extraction of
`quadrupler` at the five corners of the specification and the four input amplitudes of the `hrr` bench, on windows
that the settling check accepted. The schematic figures come from `signoff sim
signoff/quadrupler.toml hrr --schematic --samples 0` with the first layout's
sizes and its unsettled windows; they were not rerun. Each is the worst over its
points.

| row | limit | extracted | where | schematic |
|---|---|---|---|---|
| out_4f0 | at least 20 mV | 28.2 mV | ss_hot_rclow, 100 mV | 66.4 mV |
| hrr_f0 | at least 30 dBc | 46.2 dBc | ss_hot_rchigh | 62.4 dBc |
| hrr_2f0 | at least 20 dBc | 29.0 dBc | tt | 22.4 dBc |
| hrr_3f0 | at least 30 dBc | 58.1 dBc | ss_hot_rchigh | 67.8 dBc |
| core_current | at most 500 µA | 443.1 µA | ss_hot_rchigh | 436.9 µA |
| d_margin (project row) | at least 0.40 V | 0.462 V | ff_cold_rclow | 0.470 V |
| quad_phase (stretch) | within ±0.4° | -0.46° to +0.48°, missed at 5 of 20 points | tt | -1.20° to +0.29° |
| quad_balance (stretch) | within ±0.05 dB | +0.007 to +0.050 dB, missed at 1 of 20 points | tt | -0.020 to +0.041 dB |
| out_offset (stretch) | at most 5 mV | 1.97 mV | ss_hot_rclow | 1.09 mV |
| area (stretch) | at most 20,000 µm² | 188,650 µm², missed | bounding box | |

Every binding row holds on the extracted block. The mismatch rows follow in the
section Mismatch; three of them are missed after extraction.

At the typical corner and at the corner with the least 4f0, the same run reads:

| corner | input | 4f0 | HRR at f0 | HRR at 2f0 | HRR at 3f0 |
|---|---|---|---|---|---|
| tt | 100 mV | 48.7 mV | 54.8 dBc | 30.2 dBc | 63.2 dBc |
| tt | 200 mV | 88.1 mV | 54.9 dBc | 31.6 dBc | 63.6 dBc |
| tt | 300 mV | 102.3 mV | 51.9 dBc | 30.0 dBc | 62.2 dBc |
| tt | 400 mV | 110.0 mV | 49.4 dBc | 29.0 dBc | 60.8 dBc |
| ss_hot_rclow | 100 mV | 28.2 mV | 54.1 dBc | 37.4 dBc | 60.9 dBc |
| ss_hot_rclow | 200 mV | 61.1 mV | 57.0 dBc | 39.9 dBc | 62.2 dBc |
| ss_hot_rclow | 300 mV | 73.9 mV | 52.8 dBc | 35.9 dBc | 61.5 dBc |
| ss_hot_rclow | 400 mV | 80.3 mV | 49.6 dBc | 33.0 dBc | 60.3 dBc |

On the first layout, each change of more than 1 dB against the schematic had one
of three causes.

- The 4f0 falls by 9.7 dB at ss_hot_rclow and 100 mV, and by 8.9 dB at tt (106
  to 38 mV). The schematic twin left out the capacitance that the layout adds.
  With only the core extracted, the 4f0 at tt and 100 mV falls by 3.3 dB: 1.0 dB
  from the junctions of the top pairs' drains and sources, the rest from the
  wiring at `outp` and the tail nodes. With only the drive extracted it falls by
  4.6 dB: the gate wiring loads buffers whose outputs already sit past their pole,
  and the 4f0 follows the gates' swing to a high power. The network adds 0.4 dB.
- HRR at f0 and at 3f0 fall by about 30 dB. The schematic's halves and twins are
  exact, so its f0 and 3f0 come only from the nonlinearity; the extracted twins
  differ by up to 2.4 fF, and the same leakage then stands against a 4f0 that is
  9 dB lower.
- HRR at 2f0 rises by 6.3 dB at its worst point, because the network is now
  centred on the extracted block: on the schematic, without the wiring, its phase
  sits up to 1.2° low, which costs 2f0 at ss_hot_rclow.

The plan's budget for 4f0 on the extracted block, 25 mV at ss_hot_rclow and
100 mV, holds at 28.2 mV; the first layout read 22.9 mV. The current budget,
480 µA, holds at 443.1 µA; the gate bias follower added about 13 µA. Sign-off keeps a figure that one run prints
twice only once, so a row can list fewer values than points: in the run at commit
f1af905, ff_cold_rclow read 0.0399 dB of quad_balance at both 200 and 400 mV, and
the row listed 19 values for 20 points.

### Corner crossings

`make crossings` runs `signoff sim signoff/crossings.toml hrr --samples 0` on the
extracted block, outside CI, at the specification's five corners and ten more.
The configuration holds the cold slow and hot fast corners at 1.71 V with both
passive corners (second review, case R2), the skewed processes with both
passive corners at 27 °C and 1.8 V, and tt at 1.62 V and 1.98 V as
characterisation points. Each figure is the worst over the four amplitudes,
from the run in `build/signoff/crossings.sim.hrr/spec`, on the compact floorplan
at commit d8781ff, whose layout and decks are those of the sign-off at 99219a0.

| corner | out_4f0 | hrr_f0 | hrr_2f0 | hrr_3f0 | core current | lowest `d` |
|---|---|---|---|---|---|---|
| ss, -40 °C, 1.71 V, low passives | 63.3 mV | 51.0 dBc | 34.0 dBc | 63.2 dBc | 443.0 µA | 0.437 V |
| ss, -40 °C, 1.71 V, high passives | 73.1 mV | 47.8 dBc | 36.3 dBc | 60.9 dBc | 443.1 µA | 0.582 V |
| ff, 85 °C, 1.71 V, low passives | 30.4 mV | 50.7 dBc | 33.4 dBc | 60.9 dBc | 443.0 µA | 0.496 V |
| ff, 85 °C, 1.71 V, high passives | 34.1 mV | 47.7 dBc | 32.7 dBc | 58.2 dBc | 443.0 µA | 0.650 V |
| sf, 27 °C, 1.8 V, low passives | 46.8 mV | 51.6 dBc | 34.8 dBc | 62.8 dBc | 443.1 µA | 0.469 V |
| sf, 27 °C, 1.8 V, high passives | 54.4 mV | 48.6 dBc | 36.2 dBc | 60.5 dBc | 443.1 µA | 0.619 V |
| fs, 27 °C, 1.8 V, low passives | 42.2 mV | 50.1 dBc | 34.1 dBc | 61.5 dBc | 443.0 µA | 0.464 V |
| fs, 27 °C, 1.8 V, high passives | 48.7 mV | 46.7 dBc | 35.5 dBc | 59.5 dBc | 443.1 µA | 0.614 V |
| tt, 27 °C, 1.62 V | 47.2 mV | 49.3 dBc | 29.1 dBc | 60.5 dBc | 443.0 µA | 0.540 V |
| tt, 27 °C, 1.98 V | 49.8 mV | 49.4 dBc | 29.1 dBc | 60.9 dBc | 443.1 µA | 0.546 V |

Every binding row and the `d` margin hold at every crossing, so no case became a
row of the project's configuration. The hot fast corners lose 4f0 as the hot
slow ones do, and keep 2.2 mV more than ss_hot_rclow. The lowest `d`, 0.437 V at
ss cold with low passives, sits 37 mV above the `d_margin` row. The supply hardly
moves any figure, because the bias and the gate bias come from the 10 µA
reference and not from VDD. The stretch rows `quad_phase` and `quad_balance` are
missed at 13 and 2 of the 60 points, at tt and its two supplies as at the
specification's corners.

### Dynamic range

The figures of this section and the next two are schematic figures, from the
sizes before the layout; they have not been rerun on the extracted block.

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

## Direct generation

The `direct` bench (`benches/direct.sp`) holds two copies of `drive` and
`quadrupler_core`, fed alike by ideal quadrature sources at the buffer inputs, at
0.85 times A, the network's gain, as in the `phase_error` bench. The network is
left out, since its extracted resistance made two copies of it too slow for CI.
In the second copy the doubler gates sit on the gate bias node and the drive's
doubler outputs are left open, so each doubler only sinks its mirror leg's DC
current, as the laser cut of the thesis (chapter 4, figure 4.9) did. Both copies
draw the same supply current within 0.01 %, and `benches/direct_post.py` fails a
run where they differ by more than 2 %. The stretch row `direct_gain` reads the
4f0 of the normal copy over that of the opened one.

| corner | 100 mV | 200 mV | 300 mV | 400 mV |
|---|---|---|---|---|
| tt | 5.33 dB | 5.56 dB | 5.67 dB | 5.93 dB |
| ss_hot_rclow | 4.80 dB | 5.11 dB | 5.41 dB | 5.82 dB |
| ss_hot_rchigh | 4.54 dB | 5.22 dB | 5.20 dB | 5.34 dB |
| ff_cold_rclow | 6.22 dB | 6.34 dB | 6.65 dB | 7.03 dB |
| ff_cold_rchigh | 6.04 dB | 5.94 dB | 5.88 dB | 6.04 dB |

The row holds at 4.5 dB or more against its 3 dB, settled as the `hrr` bench is.
Over amplitude the gain rises, by 0.6 to 1.0 dB from 100 to 400 mV at four
corners, and stays within 0.2 dB at ff_cold_rchigh. The thesis's measured gain over direct generation (chapter 4,
table 4.1) falls as the input power rises, from about 7.5 dB at 1 dBm to about
4.7 dB at 12 dBm, so the trend here has the opposite sign. The likely reason is
the bias, though it has not been checked by a run. The thesis's core drew about
five times more power at 12 dBm than at 1 dBm, and after the cut the doublers'
gate bias was raised at each input level to draw the same power (section 4.2.3),
so its direct generation ran at a current that grew with the drive. Here the
mirror holds both copies at the same current at every amplitude, 443 µA at tt,
so the direct generation gains nothing from a growing bias. The buffers, which
limit as the amplitude rises, may add to it.

## Phase noise

The `pnoise` bench (`benches/pnoise.sp`) drives `quadrupler` at 300 mV with a
phase that is white noise from trnoise, 10 mrad rms with a new value every 10 ns.
After 400 ns of settling, which the post checks by the 4f0 over the first and the
last five periods of its window, `benches/pnoise_post.py` takes the phase of the input at
f0 and of the output at 4f0, one value per period of f0 from the period's mean of
the signal times a complex exponential, which removes every other harmonic. It
takes out each phase's mean and slope and compares their power from 1 to 10 MHz
offset. On the first layout at tt the input held 3.78 mrad and the output 14.97 mrad in
that band, 11.96 dB; on this layout the stretch row `pn_degradation` reads
12.21 dB against 20 log10(4) = 12.04 dB, within its 11.04 to 13.04 dB. trnoise differs from run to run, which sign-off
notes, so the figure moves a little between runs.

The measurement was compared with a hand calculation. A sine with sinusoidal
phase modulation of index 10 mrad at 2.5 MHz holds b²/2 of mean-square phase at
its offset, 7.07 mrad rms. `tests/test_pnoise.py` reads back 7.07 mrad within
2 % from the sine drawn in Python and within 3 % from the sine drawn by ngspice,
and 12.04 dB within 0.1 dB for its fourth harmonic; a factor of 2 in the output's
index reads as 6.02 dB.

## Mismatch

The sign-off run at commit 99219a0 holds the project's rows over 40 fixed-seed samples of the
kit's device, resistor and capacitor mismatch. The schematic column is the run
of the issue that sized the block, before the network was centred on the
extraction.

| row | limit | extracted, worst of 40 | schematic, worst of 40 | plan's budget |
|---|---|---|---|---|
| mc_hrr_f0 at tt (specification) | at least 25 dBc | 23.7 dBc, missed (sample 6) | 31.5 dBc | 27 dBc |
| mc_hrr_f0_ss at ss_hot_rclow | at least 25 dBc | 20.8 dBc, missed (sample 6) | 29.2 dBc | 27 dBc |
| mc_hrr_2f0_tt | at least 20 dBc | 25.6 dBc (sample 7) | 25.2 dBc | 25 dBc |
| mc_hrr_2f0_ss | at least 20 dBc | 26.7 dBc (sample 1) | 26.0 dBc | 25 dBc |
| mc_hrr_3f0_tt | at least 30 dBc | 31.0 dBc (sample 32) | 34.1 dBc | 32 dBc |
| mc_hrr_3f0_ss | at least 30 dBc | 29.6 dBc, missed (sample 32) | 32.8 dBc | 32 dBc |

The extracted column is settled: every one of the 80 samples passed the settling
check. Three rows are missed, by 0.4 to 4.2 dB, with 1 to 5 of 160 points
outside. They stay in `signoff/pending` with these figures. The worst points lie
at 100 mV, where the 4f0 is least. The rows at 2f0 hold, and so does mc_hrr_3f0_tt on
this draw. The mismatch-margin
sizing that follows this work is to close the rest.

The samples are fixed seeds, but a seed draws each device's mismatch in the
order of the extracted netlist, so a layout with other devices draws other
samples. The one-finger dummies and mirror units took 122 devices out of the
netlist. The missed rows, f0 and 3f0 at tt and then at ss_hot_rclow, read as
follows on the runs of this work.

| sign-off run | mc_hrr_f0 | mc_hrr_3f0_tt | mc_hrr_f0_ss | mc_hrr_3f0_ss |
|---|---|---|---|---|
| commit fd958a1, 324 fingers, windows of 5 periods, tolerance 1e-3 | 22.2 dBc (24), 3 outside | 29.2 dBc (4), 1 outside | 19.4 dBc (24), 10 outside | 28.0 dBc (4), 5 outside |
| commit f1af905, 288 fingers, windows of 4 periods, tolerance 1e-3 | 22.1 dBc (29), 8 outside | 26.6 dBc (24), 5 outside | 19.8 dBc (29), 22 outside | 25.3 dBc (24), 5 outside |
| commit 60976e6, 202 fingers, windows of 4 periods, tolerance 1e-4 | 21.2 dBc (4), 3 outside | 26.3 dBc (40), 5 outside | 18.8 dBc (4), 12 outside | 25.0 dBc (40), 7 outside |
| commit f871121, the compact floorplan, otherwise as 60976e6 | 24.2 dBc (15), 1 outside | 28.5 dBc (15), 1 outside | 21.4 dBc (15), 5 outside | 27.3 dBc (15), 1 outside |
| commit ed505f5, the network 2.7 µm further left | 23.7 dBc (6), 1 outside | 31.0 dBc (32), met | 21.0 dBc (6), 3 outside | 29.5 dBc (32), 1 outside |
| commit 99219a0, the mirror's ground straps and `vntol` at 0.1 µV | 23.7 dBc (6), 1 outside | 31.0 dBc (32), met | 20.8 dBc (6), 5 outside | 29.6 dBc (32), 1 outside |

The worst of 40 moves by 1 to 3 dB from one draw to the next, so the margin that
the mismatch-margin work is to win must cover that spread as well. On the first
layout, read on unsettled windows, the same four rows gave 20.7, 27.5, 18.3 and
25.5 dBc.

### Leak by device group

This study splits the output's f0 and 3f0 at the worst samples by device
group. It reruns the `hrr` bench on the sign-off's own run folders at commit
99219a0, with the extracted netlist, the deck and the job's start-up file
unchanged, and keeps the mismatch of one group at a time. The kit divides each
device's mismatch draw by the square root of its `mult` parameter and uses
`mult` nowhere else. A copy of the netlist in which every device outside the
group carries `mult=1e12` therefore silences their mismatch. No device moves
in the netlist, so the group keeps the draw that sign-off gave it. The decks
take their models from the kit's `libs.tech/combined`, whose mismatch terms
stand in `continuous/models_fet.spice` (lines 10041 and 27249),
`continuous/models_resistors.spice` (lines 183, 184, 231 and 234) and
`continuous/models_capacitors.spice` (line 106). Before it runs, the script
reads these files through the deck's includes and fails on any other use of
`mult`.

You run it with `make leak SIGNOFF_COMMIT=SHA` after a sign-off, or after
copying a sign-off's `spec/values.csv`, `spice/.spiceinit` and `hrr` folders
into `build/signoff/quadrupler`. It picks the three worst samples by f0 and the
worst by 3f0 at tt and at ss_hot_rclow from `values.csv`. It runs each with
every group and with two references, three runs at once, and writes the
tables below.

| group | devices | terminal nets |
|---|---|---|
| buffer input pairs | 16 | gate on `ip`, `in`, `qp` or `qn`, channel from its buffer's tail to its buffer's output |
| top pairs | 32 | gate on `tap`, `tan`, `tbp` or `tbn`, channel from `outp` to the `s` node of its half |
| doublers | 16 | gate on `dap`, `dan`, `dbp` or `dbn`, channel from the `s` node to the `d` node of its half |
| bias devices | 107 | transistors gated by `iref`, `ibias`, `xdrive_gbias`, `xcore_xbias_*` or `xdrive_follower_*` (the mirror, its legs and the follower), and resistor chains that reach only those nets and the supplies (the replica, the mirror's resistor and the follower's tail) |
| resistors | 49 | every other resistor chain, which covers the network, the buffer loads, the gate bias resistors, `R_L` and the reference leg |
| MIM capacitors | 46 | every MIM capacitor between two nets |
| dummies | 168 | devices whose terminals all sit on one net, silenced in every run but 'all' |

A resistor chain is the set of units that Magic's unnamed nets join in series.
A device that matches no row makes the script fail. The reference 'all' is the
netlist as signed off and must give the sign-off's figures within 0.001 dB. The
reference 'none' silences every device and must give the corner's nominal run
within 0.01 dB. The tables come from `make leak` at commit 2b3857c, whose 64
runs took 983 core-seconds. In that run 'all' gave the sign-off's figures
exactly and 'none' gave the nominal runs within 0.0004 dB. The dummies alone,
run apart at the same commit, gave the figures of 'none' exactly.

Each cell of the first two tables gives the spur at the output in mV and its
HRR in dBc in brackets, at the sign-off's samples 6, 25 and 16 at tt and 6, 25
and 12 at ss_hot_rclow (the worst by f0) and 32 at both (the worst by 3f0).
The root sum square takes each group's leak in power, the square of its run
less the square of 'none', and adds the floor once. It is given in mV and in dB
against 'all'. The phasor sum adds the same leaks as phasors, read in the
later window of each amplitude. The last column names the group whose own run
reads largest. The first table gives the output's f0 by group.

| hrr at 99219a0 | all | none | buffer input pairs | top pairs | doublers | bias devices | resistors | MIM capacitors | root sum square | phasor sum | largest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt sample 6, 100 mV | 3.17 (23.7) | 0.09 (54.8) | 1.77 (28.8) | 1.24 (31.9) | 0.53 (39.2) | 0.09 (54.7) | 0.30 (44.1) | 0.08 (55.4) | 2.24 (-3.0 dB) | 3.17 (+0.0 dB) | buffer input pairs |
| tt sample 6, 400 mV | 3.57 (29.7) | 0.37 (49.4) | 1.90 (35.2) | 1.38 (38.0) | 1.00 (40.8) | 0.38 (49.2) | 0.63 (44.9) | 0.38 (49.3) | 2.55 (-2.9 dB) | 3.58 (+0.0 dB) | buffer input pairs |
| tt sample 16, 100 mV | 2.03 (27.5) | 0.09 (54.8) | 1.71 (29.1) | 0.25 (45.8) | 0.53 (39.3) | 0.09 (54.6) | 0.14 (50.8) | 0.09 (54.7) | 1.81 (-1.0 dB) | 2.04 (+0.0 dB) | buffer input pairs |
| tt sample 16, 400 mV | 2.19 (33.9) | 0.37 (49.4) | 1.96 (35.0) | 0.13 (58.9) | 0.89 (41.8) | 0.38 (49.1) | 0.52 (46.5) | 0.36 (49.7) | 2.12 (-0.3 dB) | 2.20 (+0.0 dB) | buffer input pairs |
| tt sample 25, 100 mV | 2.52 (25.5) | 0.09 (54.8) | 1.28 (31.6) | 0.20 (47.6) | 1.11 (32.8) | 0.09 (54.9) | 0.12 (52.4) | 0.09 (54.8) | 1.71 (-3.4 dB) | 2.53 (+0.0 dB) | buffer input pairs |
| tt sample 25, 400 mV | 2.34 (33.3) | 0.37 (49.4) | 0.85 (42.2) | 0.36 (49.7) | 1.02 (40.7) | 0.37 (49.4) | 0.32 (50.9) | 0.38 (49.2) | 1.25 (-5.4 dB) | 2.36 (+0.1 dB) | doublers |
| tt sample 32, 100 mV | 0.92 (34.6) | 0.09 (54.8) | 1.66 (29.3) | 1.60 (29.7) | 0.75 (36.2) | 0.09 (55.0) | 0.23 (46.6) | 0.09 (54.7) | 2.43 (+8.4 dB) | 0.93 (+0.0 dB) | buffer input pairs |
| tt sample 32, 400 mV | 2.00 (34.9) | 0.37 (49.4) | 1.26 (38.8) | 2.16 (34.1) | 1.30 (38.6) | 0.37 (49.7) | 0.61 (45.1) | 0.36 (49.7) | 2.81 (+2.9 dB) | 2.02 (+0.1 dB) | top pairs |
| ss_hot_rclow sample 6, 100 mV | 2.53 (20.8) | 0.06 (54.1) | 1.19 (27.5) | 1.14 (27.9) | 0.48 (35.4) | 0.05 (54.3) | 0.22 (42.2) | 0.05 (55.0) | 1.72 (-3.3 dB) | 2.54 (+0.0 dB) | buffer input pairs |
| ss_hot_rclow sample 6, 400 mV | 2.99 (28.5) | 0.27 (49.6) | 1.42 (35.1) | 1.28 (36.0) | 0.84 (39.7) | 0.27 (49.4) | 0.47 (44.7) | 0.27 (49.6) | 2.08 (-3.1 dB) | 3.00 (+0.0 dB) | buffer input pairs |
| ss_hot_rclow sample 12, 100 mV | 1.60 (24.9) | 0.06 (54.1) | 0.45 (36.0) | 0.55 (34.2) | 0.68 (32.4) | 0.06 (52.8) | 0.10 (49.0) | 0.05 (54.3) | 0.98 (-4.2 dB) | 1.60 (+0.0 dB) | doublers |
| ss_hot_rclow sample 12, 400 mV | 1.91 (32.5) | 0.27 (49.6) | 0.75 (40.6) | 0.89 (39.1) | 0.88 (39.2) | 0.24 (50.6) | 0.42 (45.6) | 0.27 (49.5) | 1.45 (-2.4 dB) | 1.91 (+0.0 dB) | top pairs |
| ss_hot_rclow sample 25, 100 mV | 1.95 (23.0) | 0.06 (54.1) | 0.90 (29.9) | 0.16 (44.8) | 0.98 (29.2) | 0.05 (54.0) | 0.12 (47.4) | 0.05 (54.2) | 1.34 (-3.2 dB) | 1.95 (+0.0 dB) | doublers |
| ss_hot_rclow sample 25, 400 mV | 1.95 (32.1) | 0.27 (49.6) | 0.67 (41.6) | 0.26 (49.9) | 0.95 (38.6) | 0.26 (49.5) | 0.24 (50.6) | 0.28 (49.3) | 1.12 (-4.8 dB) | 1.96 (+0.0 dB) | doublers |
| ss_hot_rclow sample 32, 100 mV | 1.16 (27.8) | 0.06 (54.1) | 1.15 (27.8) | 1.39 (26.1) | 0.64 (32.9) | 0.06 (54.0) | 0.16 (44.9) | 0.06 (53.6) | 1.92 (+4.3 dB) | 1.16 (+0.0 dB) | top pairs |
| ss_hot_rclow sample 32, 400 mV | 2.00 (32.2) | 0.27 (49.6) | 1.00 (38.1) | 1.89 (32.5) | 1.08 (37.4) | 0.26 (49.9) | 0.48 (44.5) | 0.26 (50.0) | 2.40 (+1.6 dB) | 2.00 (+0.0 dB) | top pairs |

The second gives the output's 3f0 by group.

| hrr at 99219a0 | all | none | buffer input pairs | top pairs | doublers | bias devices | resistors | MIM capacitors | root sum square | phasor sum | largest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt sample 6, 100 mV | 0.58 (38.4) | 0.03 (63.2) | 0.70 (36.8) | 0.67 (37.3) | 0.37 (42.4) | 0.03 (63.2) | 0.05 (59.0) | 0.03 (63.7) | 1.04 (+5.0 dB) | 0.59 (+0.1 dB) | buffer input pairs |
| tt sample 6, 400 mV | 0.37 (49.5) | 0.10 (60.8) | 0.74 (43.5) | 0.84 (42.4) | 0.47 (47.3) | 0.10 (60.8) | 0.07 (64.3) | 0.09 (61.3) | 1.20 (+10.3 dB) | 0.37 (+0.1 dB) | top pairs |
| tt sample 16, 100 mV | 0.92 (34.4) | 0.03 (63.2) | 0.68 (37.1) | 0.16 (49.5) | 0.28 (44.9) | 0.03 (63.2) | 0.05 (60.5) | 0.04 (62.3) | 0.75 (-1.8 dB) | 0.93 (+0.0 dB) | buffer input pairs |
| tt sample 16, 400 mV | 1.00 (40.7) | 0.10 (60.8) | 0.74 (43.4) | 0.25 (53.0) | 0.29 (51.7) | 0.10 (60.8) | 0.09 (61.4) | 0.12 (59.5) | 0.82 (-1.7 dB) | 1.01 (+0.1 dB) | buffer input pairs |
| tt sample 25, 100 mV | 0.86 (34.9) | 0.03 (63.2) | 0.51 (39.6) | 0.07 (57.5) | 0.74 (36.4) | 0.03 (63.1) | 0.02 (66.0) | 0.03 (63.9) | 0.90 (+0.4 dB) | 0.86 (+0.0 dB) | doublers |
| tt sample 25, 400 mV | 0.88 (41.7) | 0.10 (60.8) | 0.53 (46.3) | 0.09 (61.5) | 1.00 (40.9) | 0.10 (60.6) | 0.03 (70.3) | 0.09 (61.5) | 1.12 (+2.1 dB) | 0.89 (+0.0 dB) | doublers |
| tt sample 32, 100 mV | 1.40 (31.0) | 0.03 (63.2) | 0.67 (37.2) | 0.75 (36.2) | 0.47 (40.3) | 0.03 (63.3) | 0.07 (57.1) | 0.04 (62.7) | 1.11 (-2.0 dB) | 1.39 (-0.1 dB) | top pairs |
| tt sample 32, 400 mV | 1.87 (35.5) | 0.10 (60.8) | 0.78 (43.0) | 0.85 (42.3) | 0.56 (45.9) | 0.10 (60.8) | 0.13 (58.3) | 0.11 (60.1) | 1.27 (-3.3 dB) | 1.85 (-0.1 dB) | top pairs |
| ss_hot_rclow sample 6, 100 mV | 0.39 (37.0) | 0.03 (60.9) | 0.48 (35.3) | 0.46 (35.7) | 0.24 (41.3) | 0.03 (60.8) | 0.04 (56.4) | 0.02 (61.3) | 0.71 (+5.1 dB) | 0.40 (+0.1 dB) | buffer input pairs |
| ss_hot_rclow sample 6, 400 mV | 0.23 (50.8) | 0.08 (60.3) | 0.56 (43.1) | 0.67 (41.5) | 0.36 (47.0) | 0.08 (60.3) | 0.06 (63.0) | 0.07 (60.8) | 0.94 (+12.3 dB) | 0.23 (+0.1 dB) | top pairs |
| ss_hot_rclow sample 12, 100 mV | 0.54 (34.4) | 0.03 (60.9) | 0.19 (43.4) | 0.18 (43.7) | 0.30 (39.4) | 0.03 (60.9) | 0.04 (57.7) | 0.02 (61.2) | 0.40 (-2.6 dB) | 0.53 (+0.0 dB) | doublers |
| ss_hot_rclow sample 12, 400 mV | 0.64 (42.0) | 0.08 (60.3) | 0.26 (49.8) | 0.22 (51.4) | 0.41 (45.7) | 0.08 (60.3) | 0.07 (61.7) | 0.07 (60.9) | 0.52 (-1.8 dB) | 0.64 (+0.0 dB) | doublers |
| ss_hot_rclow sample 25, 100 mV | 0.57 (33.8) | 0.03 (60.9) | 0.35 (38.1) | 0.04 (56.1) | 0.49 (35.1) | 0.03 (60.8) | 0.01 (65.6) | 0.02 (61.5) | 0.61 (+0.6 dB) | 0.57 (+0.0 dB) | doublers |
| ss_hot_rclow sample 25, 400 mV | 0.61 (42.2) | 0.08 (60.3) | 0.39 (46.4) | 0.07 (60.8) | 0.77 (40.4) | 0.08 (60.3) | 0.02 (70.8) | 0.07 (61.3) | 0.85 (+2.8 dB) | 0.62 (+0.0 dB) | doublers |
| ss_hot_rclow sample 32, 100 mV | 0.94 (29.6) | 0.03 (60.9) | 0.46 (35.8) | 0.52 (34.7) | 0.30 (39.3) | 0.03 (60.9) | 0.05 (54.9) | 0.03 (60.3) | 0.76 (-1.9 dB) | 0.94 (-0.1 dB) | top pairs |
| ss_hot_rclow sample 32, 400 mV | 1.50 (34.7) | 0.08 (60.3) | 0.57 (43.0) | 0.69 (41.3) | 0.43 (45.5) | 0.08 (60.4) | 0.11 (57.6) | 0.08 (59.6) | 0.99 (-3.6 dB) | 1.49 (-0.1 dB) | top pairs |

The third gives the 4f0 in mV by group.

| hrr at 99219a0 | all | none | buffer input pairs | top pairs | doublers | bias devices | resistors | MIM capacitors |
|---|---|---|---|---|---|---|---|---|
| tt sample 6, 100 mV | 48.3 | 48.7 | 48.7 | 48.7 | 48.7 | 48.3 | 48.7 | 48.7 |
| tt sample 6, 400 mV | 109.2 | 110.0 | 110.0 | 110.0 | 110.0 | 109.3 | 110.0 | 110.0 |
| tt sample 16, 100 mV | 48.1 | 48.7 | 48.7 | 48.8 | 48.8 | 48.1 | 48.7 | 48.7 |
| tt sample 16, 400 mV | 108.7 | 110.0 | 110.0 | 110.0 | 110.0 | 108.7 | 110.0 | 110.0 |
| tt sample 25, 100 mV | 47.6 | 48.7 | 48.7 | 48.8 | 48.7 | 47.5 | 48.8 | 48.7 |
| tt sample 25, 400 mV | 107.8 | 110.0 | 110.0 | 110.0 | 110.0 | 107.7 | 110.1 | 110.0 |
| tt sample 32, 100 mV | 49.5 | 48.7 | 48.7 | 48.7 | 48.7 | 49.7 | 48.7 | 48.7 |
| tt sample 32, 400 mV | 111.8 | 110.0 | 110.0 | 109.9 | 110.0 | 111.9 | 109.9 | 110.0 |
| ss_hot_rclow sample 6, 100 mV | 27.9 | 28.2 | 28.1 | 28.2 | 28.1 | 27.9 | 28.2 | 28.2 |
| ss_hot_rclow sample 6, 400 mV | 79.7 | 80.3 | 80.3 | 80.3 | 80.3 | 79.7 | 80.3 | 80.3 |
| ss_hot_rclow sample 12, 100 mV | 28.2 | 28.2 | 28.2 | 28.2 | 28.2 | 28.2 | 28.2 | 28.2 |
| ss_hot_rclow sample 12, 400 mV | 80.6 | 80.3 | 80.3 | 80.3 | 80.3 | 80.5 | 80.3 | 80.3 |
| ss_hot_rclow sample 25, 100 mV | 27.5 | 28.2 | 28.1 | 28.2 | 28.2 | 27.5 | 28.2 | 28.2 |
| ss_hot_rclow sample 25, 400 mV | 78.8 | 80.3 | 80.3 | 80.3 | 80.3 | 78.7 | 80.4 | 80.3 |
| ss_hot_rclow sample 32, 100 mV | 28.6 | 28.2 | 28.1 | 28.1 | 28.1 | 28.7 | 28.1 | 28.2 |
| ss_hot_rclow sample 32, 400 mV | 81.5 | 80.3 | 80.3 | 80.3 | 80.3 | 81.6 | 80.3 | 80.3 |

The leaks add as phasors. Their phasor sum reads within 0.1 dB of 'all' at
every point, so each group keeps its draw and the block is linear in the
groups' leaks. The root sum square misses 'all' by more than 2 dB at 13 of the
16 f0 points and 10 of the 16 3f0 points, because at one sample each leak has a
fixed phase. At the worst samples the leaks line up. At tt sample 6 and 100 mV
the buffers, the top pairs and the doublers add nearly in phase, and at tt
sample 32 the buffers and the top pairs nearly cancel. The root sum square
describes the spread over many samples and not one sample.

At the missed f0 points, sample 6 at 100 mV at both corners, the buffers' input
pairs give the largest share and the top pairs the next. The missed 3f0 point,
ss_hot_rclow sample 32 at 100 mV, splits among the same three groups with the
top pairs first. Each group alone meets the rows of 25 dBc at f0 and 30 dBc at
3f0 at every point. The rows are missed only where two or three groups add in
phase. Read from the same phasors, taking the buffers' leak out of sample 6
would give 30.1 dBc at tt and 26.1 dBc at ss_hot_rclow, and taking the top
pairs' out would give 26.6 and 24.9 dBc. The same cut of the buffers would take
sample 32 from 34.6 to 25.9 dBc at tt and from 27.8 to 22.4 dBc at
ss_hot_rclow, where the buffers cancel the top pairs. A cure must therefore be
judged on all 40 samples, not on the worst ones.

The bias devices and the MIM capacitors add nothing above the floor, and the
resistors add a little. The floor itself lies more than 30 dB below 'all' at
the missed f0 points. The bias devices alone set the spread of the 4f0. Every other group gives the
nominal 4f0 within 0.1 mV, and 'all' follows the bias devices' run within
0.2 mV.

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

### Paths to the output

This subsection derives how a threshold offset ΔV between the two devices of one
pair becomes f0 and 3f0 at the output, for the three groups that lead the
mismatch rows, and checks each derivation against a run with an explicit offset.
You run both with `python3 -m ottprim.analysis.leak_paths FOLDER --out DIR
--record FILE`, where FOLDER is a nominal run folder of the `hrr` bench. It
reruns the folder's first amplitude, 100 mV, with the window from 540 ns. One run
saves every pair's gm, gds and gmbs (the probe). Two runs per group put an ideal
DC source in series with each gate of the pair, -ΔV/2 on the positive gate and
+ΔV/2 on the negative, in scratch copies of the deck and the extracted netlist.
ΔV is one sigma of the pair's offset from the kit's Pelgrom figures, and the
response is half the difference of the two runs' output phasors. The check fails
when a predicted output f0 and its run differ by more than 1.5 times either way.

Every figure in this subsection comes from that command at commit 59c48c9, on the
extracted block and decks of the sign-off at 99219a0, with nominal devices at 100
mV, at tt and at ss_hot_rclow. `tests/cases/leak_paths/` keeps both records.

#### The linear model

An offset of one sigma is small, so the derivation linearises the block about its
driven operating point. The probe gives each pair's small-signal parameters as
waveforms over one period, and the mixing lies in those waveforms, not in their
means. An offset ΔV in a pair whose devices have transconductances g_p(t) and
g_n(t) adds a current (ΔV/2)(g_n - g_p) between the pair's drains and its common
source. In a push-push pair each device's gm follows its own gate, so this
current is odd in the drive and holds f0 and 3f0.

A core half then has two nodes, `s` and `d`. Let g_T be the top pair's gm + gds +
gmbs, g_ds the doubler's gds and g_D its gm + gds + gmbs, and i_T and i_D the
currents that an offset injects in the top pair and in the doubler. Then

    C_s dv_s/dt = -(g_T + g_ds) v_s + g_D v_d + i_T - i_D
    C_d dv_d/dt = g_ds v_s - g_D v_d + i_D

and the half draws i_T - g_T v_s from the output, whose load Z_out turns the sum of
both halves into the output voltage. The analysis solves these equations
harmonic by harmonic with 60 harmonics. Node `d` has no DC path but its bypass, so
the sink holds each half's mean current, as it does in the block.

The probe also gives the lumped figures that the model needs, each read from a
ratio of the probe's own currents and voltages.

| figure | read from | tt | ss_hot_rclow |
|---|---|---|---|
| Z_out, one pole | `outp` - `outn` over the top pairs' current, at 4f0 | 2328 Ω, 1.56 ns | 2047 Ω, 1.44 ns |
| C_d, each half | the doubler's current over v_d, at 2f0 | 5.53 pF | 4.99 pF |
| C_s, each half | the top pair's current less the doubler's over v_s, at 2f0 | 0.95 pF | 1.03 pF |
| C_t, the I buffer's tail | the pair's current over the tail's voltage, at 2f0 | 337 fF | 342 fF |
| I buffer's load to half A's doubler gates, one pole | the gates' difference over the pair's current difference, at f0 | 5296 Ω, 4.00 ns | 4588 Ω, 3.38 ns |
| I buffer's load to half B's top-pair gates, one pole | as above | 4963 Ω, 4.06 ns | 4258 Ω, 3.45 ns |

At the DC operating point at tt each buffer device carries 40.0 µA with a gm of
0.647 mS, each top-pair device 60.0 µA with 1.43 mS, and each doubler device 60.0
µA with 1.22 mS and a gds of 0.68 mS. Driven at 100 mV, the doubler, which works
in triode, averages a gds of 1.32 mS.

#### Top pair

An offset in the top pair of half A injects i_T = (ΔV/2)(g_tan - g_tap). The pair
holds `s` through about 1/(g_T + g_ds), so about half the offset appears on `s`
as f0, 0.318 mV predicted against 0.336 mV in the run at 1 sigma at tt. The output
then carries the current that the doubler and C_s draw from `s`.

#### Doubler

An offset in the doubler of half A injects i_D = (ΔV/2)(g_dan - g_dap) between `s`
and `d`. At f0 node `d` has only its bypass, so the current moves `d` (0.175 mV
predicted, 0.136 mV in the run at 1 sigma at tt). What the doubler draws from `s`
comes through the top pair from the output, apart from what C_s gives. The run's
0.50 mV of output f0 per mV of offset at tt matches the plan's figure for the
doubler trim at tt.

#### Buffer pair

An offset in the I buffer's input pair changes the two drain currents against a
tail that floats on its mirror leg. With G the gm + gds + gmbs of each device,
the tail moves as

    C_t dv_t/dt = -(G_p + G_n) v_t - (ΔV/2) g_p + (ΔV/2) g_n

Two currents leave the pair. Their difference is even in the drive and carries
2f0, which the load turns into a differential 2f0 at the gates. Their sum, which
C_t takes, carries f0, which the same load at half its differential gain turns
into a common-mode f0 at the gates. The gates' 2f0 mixes with the core pairs' odd
gm into f0, as the plan describes. The common mode moves the current of half A's
doubler and node `s` of half B directly.

| figure, 1 sigma at tt | predicted | run |
|---|---|---|
| tail swing at f0 | 0.516 mV | 0.541 mV |
| differential 2f0 at half A's doubler gates | 0.636 mV | 0.600 mV |
| common-mode f0 at half A's doubler gates | 0.090 mV | 0.098 mV |
| differential 2f0 at half B's top-pair gates | 0.588 mV | 0.562 mV |
| common-mode f0 at half B's top-pair gates | 0.084 mV | 0.084 mV |

At tt each path gives 0.348 mV of output f0 at 1 sigma. For the gates' 2f0 that
is about 0.55 mV of output f0 per mV of 2f0 at the two pairs of gates together,
where the plan, which took the buffers' whole share as this path, estimated 1.5
to 2. At ss_hot_rclow the gates' 2f0 gives 0.181 mV and the tail 0.247 mV. An ideal tail current source
leaves the tail's capacitance in place and so keeps the tail's path, which fits
the plan's finding that ideal 80 µA tails cut the buffers' share only from 1.96
to 1.73 mV.

#### Comparison

Each figure is the output f0 or 3f0 per mV of offset. The phase is the run's
against the prediction's.

| corner | group | ΔV, 1 sigma | f0 predicted | f0 run | ratio | phase | 3f0 predicted | 3f0 run |
|---|---|---|---|---|---|---|---|---|
| tt | buffer pair | 1.553 mV | 0.447 mV | 0.436 mV | 0.97 | -33° | 0.266 mV | 0.174 mV |
| tt | top pair | 0.660 mV | 0.688 mV | 0.850 mV | 1.24 | -22° | 0.522 mV | 0.413 mV |
| tt | doubler | 0.933 mV | 0.683 mV | 0.502 mV | 0.74 | -38° | 0.587 mV | 0.319 mV |
| ss_hot_rclow | buffer pair | 1.553 mV | 0.268 mV | 0.293 mV | 1.09 | -32° | 0.171 mV | 0.119 mV |
| ss_hot_rclow | top pair | 0.660 mV | 0.547 mV | 0.752 mV | 1.37 | -18° | 0.330 mV | 0.284 mV |
| ss_hot_rclow | doubler | 0.933 mV | 0.533 mV | 0.433 mV | 0.81 | -33° | 0.359 mV | 0.208 mV |

Every f0 prediction lies within 1.5 times its run. The runs at ss_hot_rclow read
within 13 % of the f0 column of the table in Sensitivities, which applied each
offset in another way.

The model leaves out the swing that the core puts back on its own gates. The
top-pair and doubler runs show 0.03 to 0.09 mV of common-mode f0 on every pair of
core gates at 1 sigma, and 0.04 to 0.07 mV at node `s` of the other half, where
the model has none. That omission may account for the runs' lag of 18° to 38°.
The doubler's 3f0 prediction reads 1.8 times its run at tt and 1.7 times at
ss_hot_rclow, and the buffer pair's 1.5 times at tt, so `tests/test_leak_paths.py`
keeps the 3f0 comparison as an xfail.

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

| row | bench | extracted, 40 samples at tt | schematic | limit |
|---|---|---|---|---|
| sink_match | `sinks`, core with both `d` nodes held at 0.45 V | 1.13 % (mean ± 3 sigma) | 1.18 % | ±5.8 % |
| tail_match | `sinks` | 1.42 % | 1.58 % | ±2.9 % |
| buffer_gain_match | `buffers`, both buffers fed alike, AC at f0 | 0.108 dB | 0.091 dB | ±0.18 dB |
| buffer_phase_match | `buffers` | 0.082° | 0.097° | ±0.28° |
| lattice_phase_match | `lattice`, network into the real buffers, AC at f0 | sigma 0.097° | sigma 0.082° | 0.11° |
| lattice_balance_match | `lattice` | sigma 0.0029 dB | sigma 0.0023 dB | 0.05 dB |

Every matching row holds after extraction, in the run at commit 60976e6. The
lattice's phase spread grew from 0.082° to 0.097° with the extracted wiring,
within its 0.11°.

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
which `make checks` runs). Each leg of 12 units holds 12 independent fingers of
16 µm by 2 µm, whose threshold spread the kit gives by Pelgrom's law, and gm/Id of
one unit is 16.35 per volt in the sinks bench at tt. That gives 0.398 % at 1 sigma
for the difference of the two sinks, against 0.372 % from the 40 samples, a ratio
of 0.94. The check fails outside 0.6 to 1.4. Until the mirror's units became one
finger, the check counted two fingers a unit whatever the mirror's size; it now
takes the count from the mirror.

### Planted faults

Each fault is a patch in `tests/faults/` that sign-off applies to a copy, builds
with `make blocks`, which draws the layouts too, and judges on the extracted
block. In the run at commit b26104f two of the three are caught; see Known
weaknesses for `half_width_top_pair`.

| fault | change | caught by |
|---|---|---|
| `half_width_top_pair` | half B's top pair at 2 units per device instead of 4, in the schematic and the layout | not caught: `hrr_2f0` reads 2.9 to 13.3 dBc at four corners, and the run at ss_hot_rchigh fails the settling check |
| `qaf_resistor_0p6` | the p-leg resistor of section I2 at 0.6 times its value, in the schematic and the layout | `hrr_2f0`, -1.3 to 10.1 dBc, all 20 points under 20 dBc |
| `shorted_tail` | a metal 1 strap from the `d_a` riser beside bypass A to its guard ring, in the core's layout generator | LVS of `quadrupler_core`, port `vss` gains devices of `d_a` |

The I2 resistor was chosen because its fault moved the quadrature at the core's
gates least of the eight lattice resistors, 2.2° to 3.5° against 4.2° to 14.8°
for the others, in a small-signal co-simulation at the five corners with the
network of the first sizing. It was the hardest of them to catch.

### Buffer symmetry, options tried

A buffer pair with an offset is no longer odd-symmetric about its operating
point, so its differential output carries 2f0 beside the f0, and the push-push
core turns the product into output f0 and 3f0. Three options that keep each
buffer symmetric were built from the primitives and drawn into copies of the
extracted netlist of the sign-off at commit 99219a0. They are scratch runs, and
the design is unchanged. `python3 -m ottprim.analysis.buffer_options run`
appends each option's devices after the block's own, so that every sample keeps
its mismatch draw, and reruns the `hrr` folder with sign-off's start-up file.
With no option the reruns give sign-off's own figures. The new devices carry no
extracted wiring, and no layout of them was drawn.

| option | added to each buffer | parts |
|---|---|---|
| loop | Each output is low-passed to ground. An auxiliary pair, gated by the two low-passed outputs, sinks current from the buffer's own inputs through the network's DC resistance, so the pair is pulled back to the input at which its outputs balance. | a `res_array` of three 0.35 µm by 95 µm units in series (244 kΩ at ss_hot_rclow) and a `cap_array` of two 20 µm MIM units per output, an `nfet_pair` of two units of two 2 µm by 2 µm fingers, and one more 10 µA unit of the core's mirror as its tail |
| feedback | Each output returns to the opposite input through a low-pass T, with no current of its own. | two `res_array`s of two 0.35 µm by 20 µm units (35.6 kΩ each) and a `cap_array` of two 20 µm units per output |
| degeneration | Each side of the pair has its own source node, joined to the tail through a resistor. | a `res_array` of four 2.85 µm by 17 µm units in parallel, 456 Ω, per side, and an `nfet_pair` with separate source pins, which the primitive does not have today |

A fourth run is a bound, not a circuit. It silences the buffer pairs' own
mismatch through the kit's `mult` parameter and so shows what a perfectly
symmetric buffer would give. The loop also ran with ten sense units instead of
three, to show how the sense chain sets its settling.

#### Results

Each figure below is at 100 mV, and at ss_hot_rclow, the combined point, unless
it names tt. It comes from the runs of `buffer_options` at commit 1b87eb2 on the
sign-off folders of commit 99219a0. The rerun without an option, both loops and
the bound ran all 40 samples. The feedback and the degeneration ran only the
five worst samples of the sign-off (tt sample 6 and ss_hot_rclow samples 6, 32,
25 and 19), so their worst is that of the four ss_hot_rclow samples. The nominal
4f0 and current are those of the nominal run.

| option | 4f0, nominal | supply current, nominal | worst f0 of the samples | worst 3f0 of the samples | least 4f0 of the samples |
|---|---|---|---|---|---|
| target | at least 25 mV | at most 480 µA | at least 27 dBc | at least 32 dBc | |
| none, sign-off's netlist | 28.16 mV | 442.8 µA | 20.84 dBc (6) | 29.61 dBc (32) | 27.26 mV (19) |
| loop | 27.23 mV | 442.7 µA, and 20 µA through the input pins | 22.69 dBc (32) | 30.45 dBc (32) | 26.36 mV (19) |
| loop with ten sense units | 26.83 mV | 442.7 µA, and 20 µA through the input pins | 21.72 dBc (32) | 30.97 dBc (32) | 25.97 mV (19) |
| feedback | 17.44 mV | 447.0 µA | 19.10 dBc (6) | 28.25 dBc (32) | 16.87 mV (19) |
| degeneration | 17.97 mV | 442.7 µA | 18.55 dBc (6) | 28.67 dBc (32) | 17.48 mV (19) |
| bound, buffer pairs' mismatch silenced | 28.16 mV | 442.8 µA | 22.37 dBc (32) | 30.90 dBc (32) | 27.27 mV (19) |

No option meets the combined point, and even the bound misses it at f0 and 3f0.
Once the buffers are symmetric, the core's own offsets set the worst sample. At
sample 32 the buffers' leak had partly cancelled the core's f0, so that sample
gets worse with the loop (table below). The core's f0 is the work of the trim in
the plan's section on nulling the core's f0. No run here combines the two.

The gates' 2f0 below is the larger of each buffer's two gate pairs, at the five
worst samples of the sign-off.

| sample | HRR at f0, none, loop, bound | HRR at 3f0, none, loop, bound | gates' 2f0 I and Q, none | loop | bound |
|---|---|---|---|---|---|
| tt sample 6 | 23.66, 28.78, 30.09 dBc | 38.35, 36.57, 35.25 dBc | 1.719, 0.243 mV | 0.420, 0.073 mV | 0.175, 0.059 mV |
| ss_hot_rclow sample 6 | 20.84, 24.38, 26.08 dBc | 37.02, 35.55, 33.82 dBc | 1.383, 0.190 mV | 0.410, 0.055 mV | 0.129, 0.047 mV |
| ss_hot_rclow sample 32 | 27.80, 22.69, 22.37 dBc | 29.61, 30.45, 30.90 dBc | 1.029, 0.421 mV | 0.100, 0.056 mV | 0.027, 0.140 mV |
| ss_hot_rclow sample 25 | 23.00, 25.78, 28.27 dBc | 33.76, 36.56, 36.10 dBc | 0.297, 0.883 mV | 0.008, 0.335 mV | 0.023, 0.018 mV |
| ss_hot_rclow sample 19 | 27.69, 25.74, 25.39 dBc | 30.76, 31.78, 32.80 dBc | 0.553, 0.108 mV | 0.191, 0.072 mV | 0.047, 0.029 mV |

#### Costs

The loop costs 3.3 % of the 4f0 at ss_hot_rclow, and 2.2 % at tt (48.73 to
47.67 mV). Part of it is the sense chain on each output, since the same loop with ten
sense units lost 4.7 %. The rest is the auxiliary current, 5 µA drawn from each
input through about 13 kΩ, which lowers the buffer's input common mode and its
tail node by about 60 mV. A hand-edited copy of the ten-unit loop's nominal
ss_hot_rclow run that also wrote those nodes read 1.133 V at the inputs against
1.200 V, and 0.390 V at the tail against 0.446 V.

The auxiliary tails add 20 µA. They enter through `inp` and `inn`, 10.0 µA in
each at the nominal point, so the supply current does not see them. Counted in
full against the 480 µA budget, the loop gives 462.7 µA at the nominal point and
468.7 µA at the sample that draws most. You would have to let the input pins
carry a DC current of 10 µA each, which the Ports table does not provide for
today.

The loop adds two `cap_array`s to each buffer, 1,600 µm² of MIM, so 3,200 µm²
for both buffers, with four small `res_array`s and two small pairs. The MIM
alone is 1.7 % of the block's 188,650 µm² bounding box. That figure is an
estimate from the units' areas, without rings or wiring.

`python3 -m ottprim.analysis.buffer_options step` settles the loop on the
nominal ss_hot_rclow folder after a 0.1 µA step of ideal current out of the I
buffer's `ip` input, which stands for a step of its offset. It fits the I
buffer's output imbalance, one mean a period, from 100 ns after the step.

| run | time constant | settled change of the output imbalance |
|---|---|---|
| none, the network's and buffer's own response | 58 ns | 5.25 mV |
| loop | 76 ns | 1.07 mV |
| loop with ten sense units | 277 ns | 1.00 mV |

The loop therefore settles with about the coupling's 77 ns, and cuts an offset
by about 4.9 times. Over the 40 samples the largest change of a judged HRR
between the two windows was 0.31 dB with the loop, against 0.15 dB without it
and the check's 0.5 dB. The ten-unit loop settles 3.6 times more slowly, a mode
that windows 100 ns apart would not see.

The feedback's loop gain is below 1, because the network's DC resistance of
about 13 kΩ and the 71 kΩ of feedback form a divider. It cut sample 6's output
imbalance only from 16.77 to 10.42 mV, and its resistors load the outputs, so it
cost 38 % of the 4f0. At tt it also moved the quadrature at the gates to 1.29°
and took sample 6 to 18.98 dBc at 2f0. The degeneration halved the gates' 2f0 at
sample 6, but it took 36 % of the 4f0, so every HRR at f0 among the five worst
samples fell.

#### Choice

Draw the loop with three sense units. It brings the worst of 40 within 0.5 dB of
the bound at f0 and 3f0, for 3.3 % of the 4f0 and 20 µA, and it settles with the
coupling. Draw it together with the trim of the core's f0, since the loop alone
misses the combined point at f0 and 3f0. Before it is drawn, the input pins' DC
current needs a decision, and the network must be checked with the auxiliary
pairs' drains on its outputs.

## Sizing study

`python3 -m ottprim.blocks.study --report doc/sizing_study.md` runs four
sizings through the `hrr` bench at the five corners and writes
`doc/sizing_study.md`. It starts from the plan's probe values as far as the
primitives allow them, 60 µA buffer tails and 10 kΩ loads, which give only
42.5 mV of 4f0 at ss_hot_rclow and 100 mV. Tails of 80 µA give 75.2 mV, and
loads of 11.7 kΩ give 80.8 mV, at 438.7 µA. Buffer pairs of 0.6 µm length, for
matching, bring it back to 66.6 mV.

## Settling

Each core gate is AC-coupled, so its mean level settles through its bias
resistor after every change of the drive. Under mismatch the two gates of a pair
settle unequally, and the decaying difference shows at the output as f0 and 3f0.
Every windowed bench therefore proves its own settling.

### The check

`ottprim/analysis/settling.py` places two windows of whole f0 periods in every
step of a bench: the later one ends at the next step, and the earlier one starts
at least one coupling time constant, 100 ns, before it. The post script reports
the later window and also prints the earlier window's figures under the prefix
`early_`. It fails the run where the 4f0 moved by more than 1 % between the two,
or where an HRR within 15 dB of its row moved by more than 0.5 dB. A nominal run
is held to the binding rows (30, 20 and 30 dBc at f0, 2f0 and 3f0); a mismatch
sample, which sign-off marks with `SIGNOFF_SEED`, to the 40-sample rows (25, 20
and 30 dBc). With the windows a time constant apart, an exponential decay leaves
no more error in the later window than the change that the check allows. The
`hrr`, `direct`, `phase_error` and `amplitude` post scripts check every step, and
`pnoise` compares the 4f0 over the first and the last five periods of its
analysis window. `pytest -k decay` runs the check's tests.

### Time constant

The output's f0 and 3f0 decay with a single time constant after each step, which
a fit of the phasors against time gives from the extracted block's mismatch
samples. With the first layout's 3 pF coupling capacitors it was 136 to 146 ns
at tt and 111 to 115 ns at ss_hot_rclow (tt samples 10 and 26, ss_hot_rclow
sample 26). With settled windows those figures made a four-amplitude `hrr` run
about 3 µs long, 75 s on one core at a largest step of 150 ps, and a 2-core CI
would have run for over an hour. The coupling capacitors were therefore halved
to 1.47 pF each (two 19.2 µm units per gate). Their bottom plates load the buffer
outputs less, which makes up for the larger division at the gates: the settled
4f0 at ss_hot_rclow and 100 mV rose from 21.4 to 22.8 mV, and the time constant
fell to 75 to 79 ns at tt (samples 19, 26 and 37). Halving the bias resistors instead cut the settled
4f0 there to 15.5 mV.

### The slow mode on `ibias`

The first layout also had a mode about 20 times slower. Its gate bias resistors
met at the `ibias` pin, which only the 42 kΩ replica resistor in series with the
bias mirror's input held. While driven, the gates' mean level sat
0.5 to 0.8 mV above `ibias`, so a DC current of about 0.3 µA left the eight gates
through their 22 kΩ resistors and flowed through the replica into the mirror's
input. The coupling capacitors carry no DC, so it can only come from the gates'
own devices. The mirror copied the extra 3 % into every leg, and the gates'
about 30 pF in all charged through the replica and the mirror's input. In a 5 µs run of the extracted block at tt and
100 mV, `ibias` rose from 1.266 V to 1.286 V, and from 1 µs to 4.8 µs the 4f0
rose by 4.7 % and the supply current by 1.9 %, still moving at the end.

A unity-gain amplifier now copies `ibias` onto its own node `gbias`, which holds
the eight gate bias resistors and the bypass. Its input pair is an `nfet_pair`
of 16 µm by 1 µm devices, its load a `pfet_pair` of low-threshold devices of the
same size in an n-well, which keeps the input pair out of triode at 1.71 V, and
its tail a 42 kΩ `res_array`, about 13 µA. `gbias` sits within 1.1 mV of `ibias`
on the schematic at tt, ss_hot_rclow and ff_cold_rchigh, and the gates' current
returns through the amplifier's output instead of the mirror's input. The
`startup` bench (`benches/startup.sp`, 5 µs at 100 mV) shows the mode gone.

| corner | start-up, 4f0 within 1 % of settled | settled 4f0 | drift of 4f0 from 1 µs to 5 µs | drift of supply current | supply current |
|---|---|---|---|---|---|
| tt | 180 ns | 40.18 mV | +0.0005 % | +0.0005 % | 443.3 µA |
| ss_hot_rclow | 180 ns | 22.76 mV | +0.0007 % | +0.0005 % | 443.1 µA |

The figures come from `signoff sim signoff/quadrupler.toml startup --corner tt
--samples 0` and the same at ss_hot_rclow, on the extracted block of this
layout. The start-up time is the end of the first window of five periods after
which every window stays within 1 % of the mean of the last microsecond.

### Settling times

The settling of each step was chosen from the check itself. An exploratory
deck held each amplitude far longer than needed (1000 ns for the first, 700 ns
for each later one), and for every window position the check was applied to
that window and the one 100 ns later. The table gives the earliest start of the
earlier window after which the check passed to the end of the step, the worst
over the extracted block's five nominal corners, the 40 mismatch samples at tt
and the 40 at ss_hot_rclow, all at a largest step of 100 ps and Newton's default
tolerance, on the layout of commit b26104f. The sign-off at commit 60976e6 applies
the check again to every run with this layout, its 200 ps step and 1e-4
tolerance, and all 85 runs passed.

| step | nominal corners, worst | tt, 40 samples, worst | ss_hot_rclow, 40 samples, worst | chosen in `benches/hrr.sp` |
|---|---|---|---|---|
| 0 to 100 mV | 380 ns (ff_cold_rchigh) | 380 ns (sample 3) | 280 ns (samples 3 and 36) | 440 ns |
| 100 to 200 mV | 140 ns (ss_hot_rclow) | 280 ns (samples 6, 7 and 37) | 300 ns (sample 3) | 340 ns |
| 200 to 300 mV | 80 ns | 220 ns (samples 12 and 37) | 180 ns (sample 12) | 280 ns |
| 300 to 400 mV | 80 ns | 200 ns (sample 3) | 160 ns (sample 3) | 260 ns |

Each step holds its settling time, then two windows of 4 periods whose starts
lie 5 periods apart, so a four-amplitude run lasts 2040 ns against the first
layout's 1250 ns. The `direct` bench runs only at the five corners without
mismatch and settles for 420 ns and then 180 ns. `pnoise` keeps its 400 ns, and
`phase_error` its 600, 200 and 100 ns, each with the second window after it.
Every sign-off run applies the check to every step again, so a sample that had
not settled would fail its run.

### Time step

The `hrr` and `direct` decks write the simulator's own time points, at most
200 ps apart, and the post scripts move them onto a 25 ps grid by cubic spline
(`--grid 25e-12`, `spectrum.resample`). 200 ps divides the 20 ns period, so each
step's time points repeat from period to period and the integration error falls
on the harmonics of f0 rather than between them. A step that does not divide the
period spreads it into every bin: at 150 ps, the HRR at f0 below read 3 dB low.

The table compares the steps on one deck: the planted fault
`half_width_top_pair` at ss_hot_rchigh, as sign-off wrote it at commit b26104f,
rerun with sign-off's start-up file and that commit's windows of 5 periods. Its
spurs lie 36 to 43 dB down, where numerical error shows first. The core-seconds
were taken with five other runs on the machine.

| largest step | 4f0 at 400 mV | HRR at f0, 100 mV | HRR at f0, 200 mV, earlier then later window | HRR at 3f0, 300 mV | core-seconds |
|---|---|---|---|---|---|
| 25 ps | 105.38 mV | 43.38 dBc | 42.67, 42.60 dBc | 40.87 dBc | 401 |
| 50 ps | 106.16 mV | 43.31 dBc | 42.74, 42.67 dBc | 40.87 dBc | 185 |
| 100 ps | 107.60 mV | 43.29 dBc | 42.84, 42.16 dBc | 40.90 dBc | 107 |
| 150 ps | 108.39 mV | 42.93 dBc | 40.00, 39.22 dBc | 40.94 dBc | 81 |
| 200 ps | 106.75 mV | 43.14 dBc | 42.63, 42.55 dBc | 41.48 dBc | 68 |
| 250 ps | 104.45 mV | 40.49 dBc | 42.59, 42.52 dBc | 40.86 dBc | 60 |

At 200 ps every figure lies within 1.3 % (4f0) and 0.6 dB (HRR) of the run at
25 ps. At 100 ps the gates' mean levels moved apart by 10 to 15 µV at 1.1 µs, and
the HRR at f0 of the later window fell by 0.7 dB. The settling check took that
for an unsettled run, so sign-off counted the fault's row as an error and the
faults check failed at commit b26104f. ngspice's `linearize`, which the decks
used before, did not cause that error: straight lines through the same time
points give the same HRRs as the spline within 0.01 dB and a 4f0 0.1 to 0.2 %
lower. The 250 ps run reads
the HRR at f0 at 100 mV 2.9 dB low.

The decks also set Newton's relative tolerance to 1e-4. At the default 1e-3, a
nominal run at ss_hot_rclow held the gates' mean levels 4.5 to 5.0 mV away from a
run at 1e-4, and twin gates 70 to 120 µV apart where they should sit together;
at 1e-4 the twins stay within 6 µV. In that run the HRR at f0 of the 300 mV step
sat at 34.5 dBc for 17 periods and then jumped to 35.2 dBc, which failed the
settling check, while at 1e-4 it settles smoothly to 35.1 dBc. The tolerance
costs about a fifth more time a run.

With both settings, 200 ps agrees with 50 ps as the table below shows, in
nominal runs of this layout (4-period windows, later window). The 2f0 spur, which
the network's quadrature error sets, is the most sensitive: 200 ps reads it up to
1.3 dB high at tt and up to 3.4 dB high at ss_hot_rclow, where it lies 32 to 39
dBc down. At the worst nominal point of `hrr_2f0`, tt and 400 mV, it reads 28.8
against 28.2 dBc. Those differences came from Newton's voltage tolerance, not
from the step. At ngspice's default of 1 µV the 50 ps run is itself off by up
to 3.8 dB at 2f0, and with `vntol` at 0.1 µV, which the decks now set, 200 ps
reads every HRR within 0.12 dB of a 50 ps run at 0.01 µV (subsection Charge
tolerance and integration). The table below is the first layout's at the
default tolerance.

| corner | largest step | 4f0, 100 to 400 mV | HRR at f0 | HRR at 2f0 | HRR at 3f0 |
|---|---|---|---|---|---|
| tt | 200 ps | 40.12, 74.42, 88.46, 96.90 mV | 35.03, 35.83, 35.47, 35.03 dBc | 31.69, 32.85, 30.20, 28.80 dBc | 38.22, 40.27, 41.38, 42.01 dBc |
| tt | 50 ps | 40.14, 74.87, 89.24, 97.91 mV | 35.07, 35.88, 35.40, 35.10 dBc | 31.71, 32.32, 28.95, 28.17 dBc | 38.22, 40.25, 41.27, 42.03 dBc |
| ss_hot_rclow | 200 ps | 22.93, 50.97, 63.64, 70.90 mV | 33.33, 35.13, 35.10, 34.76 dBc | 35.43, 41.85, 36.55, 33.04 dBc | 37.57, 40.48, 42.04, 42.95 dBc |
| ss_hot_rclow | 50 ps | 22.74, 51.29, 64.13, 71.63 mV | 33.24, 35.23, 35.18, 34.85 dBc | 33.92, 39.02, 33.13, 32.27 dBc | 37.53, 40.47, 42.03, 42.97 dBc |

### Charge tolerance and integration

The `hrr` and `direct` decks set Newton's absolute voltage tolerance `vntol`
to 0.1 µV, ten times below ngspice's default. They also name the trapezoidal
rule, a charge tolerance of 1e-14 C and a truncation tolerance of 7, which are
ngspice's defaults. Under these the error control never shortens a step of the
extracted block. Each run holds the time points of a fixed 200 ps step, apart
from 47 steps at the envelope's corners, where the step falls to 20 ps and
doubles back. Every period therefore holds the same time points, and the
integration error falls on the harmonics of f0.

A draft layout met charge kicks at 200 ps (section Known weaknesses). Its
decks were not kept, so the study could not rerun them. This layout meets none. Each of 85 `signoff sim` runs of `hrr` on the layout of
commit c806c2f shortened only those 47 steps: 41 at tt and 41 at ss_hot_rclow
(nominal and samples 1 to 40), and the nominal ss_hot_rchigh, ff_cold_rclow and
ff_cold_rchigh. With Newton's iteration limit `itl4` cut from 10 to 4, the
nominal tt and ss_hot_rchigh, tt sample 40 and ss_hot_rclow sample 8 still
shortened no other step.

#### The study

`ottprim/analysis/step_study.py` reruns one folder that sign-off wrote for the
`hrr` bench at another largest step and with more options, runs
`benches/hrr_post.py` on the result, and prints both windows' figures at each
amplitude with the core-seconds and the count of shortened steps. It takes the
deck, the netlist and the post script's arguments from the folder, and the
start-up file from the job's `spice/.spiceinit`, which must set
`ngbehavior=hsa` and one thread. A rerun at the folder's own step and options
must give sign-off's figures, or the study fails.

    python3 -m ottprim.analysis.step_study run build/signoff/quadrupler/spec/hrr/tt_sample_40 \
        --step 50p --option vntol=1e-8 --out build/step_study/tt_s40/50p_vntol-1e-8
    python3 -m ottprim.analysis.step_study compare REFERENCE RUN ...
    python3 -m ottprim.analysis.step_study scan build/signoff/quadrupler/spec/hrr/*

`compare` prints each run against a reference run. Besides the departures of
the later windows, it gives the largest step of each HRR's difference from the
reference between windows one period apart. A settling decay that both runs
share cancels in that difference, so a kick that only one run took stands out.
`scan` ranks sign-off's folders by their changes and shortened steps without
rerunning them. `pytest -k step_study` runs the study's tests.

#### Runs

Eight decks came from `signoff sim signoff/quadrupler.toml hrr` on the layout of
commit c806c2f, with the decks' options of that commit (`reltol=1e-4` and
ngspice's defaults). They are the nominal ss_hot_rchigh, ss_hot_rclow and tt,
ss_hot_rclow samples 4, 8 and 40, and tt samples 23 and 40, which moved most
between windows at tt. Each was rerun at 50 ps with the decks' options, at 50 ps
with `vntol` at 0.01 µV, at 200 ps with the decks' options, and at 200 ps with
each candidate. The core-seconds are ngspice's processor time while other jobs
shared the machine.

| commit | corner | sample | largest step and options | 4f0 at 100 to 400 mV (mV) | HRR at f0 (dBc) | HRR at 2f0 (dBc) | HRR at 3f0 (dBc) | largest change between windows | settling check | core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| c806c2f | ss_hot_rchigh | nominal | 50 ps, decks' options | 25.08, 57.27, 71.76, 81.14 | 32.40, 33.94, 33.37, 33.46 | 30.00, 28.50, 27.94, 28.07 | 36.15, 38.38, 39.40, 40.43 | 0.06 %, 0.05 dB | passed | 48 |
| c806c2f | ss_hot_rchigh | nominal | 50 ps, vntol=1e-8 | 25.06, 57.03, 71.12, 80.20 | 32.33, 33.88, 33.65, 33.35 | 30.01, 28.46, 27.96, 28.15 | 36.17, 38.40, 39.61, 40.41 | 0.08 %, 0.05 dB | passed | 68 |
| c806c2f | ss_hot_rchigh | nominal | 200 ps, decks' options | 25.33, 56.81, 70.85, 79.90 | 32.56, 33.85, 33.63, 33.33 | 29.22, 28.42, 27.91, 28.12 | 36.17, 38.38, 39.59, 40.40 | 0.08 %, 0.05 dB | passed | 16 |
| c806c2f | ss_hot_rchigh | nominal | 200 ps, vntol=1e-7 | 24.96, 56.82, 70.86, 79.90 | 32.31, 33.85, 33.63, 33.33 | 29.97, 28.42, 27.91, 28.12 | 36.15, 38.39, 39.59, 40.40 | 0.08 %, 0.05 dB | passed | 18 |
| c806c2f | ss_hot_rclow | nominal | 50 ps, decks' options | 22.74, 51.29, 64.13, 71.63 | 33.24, 35.23, 35.18, 34.85 | 33.92, 39.02, 33.13, 32.27 | 37.53, 40.47, 42.03, 42.97 | 0.08 %, 0.03 dB | passed | 47 |
| c806c2f | ss_hot_rclow | nominal | 50 ps, vntol=1e-8 | 22.72, 51.16, 63.89, 71.20 | 33.18, 35.16, 35.13, 34.79 | 33.40, 41.85, 36.64, 33.10 | 37.55, 40.50, 42.06, 42.97 | 0.08 %, 0.03 dB | passed | 70 |
| c806c2f | ss_hot_rclow | nominal | 200 ps, decks' options | 22.93, 50.97, 63.64, 70.90 | 33.33, 35.13, 35.10, 34.76 | 35.43, 41.85, 36.55, 33.04 | 37.57, 40.48, 42.04, 42.95 | 0.08 %, 0.03 dB | passed | 16 |
| c806c2f | ss_hot_rclow | nominal | 200 ps, vntol=1e-7 | 22.63, 50.97, 63.64, 70.90 | 33.15, 35.14, 35.10, 34.76 | 33.42, 41.85, 36.55, 33.04 | 37.53, 40.48, 42.04, 42.95 | 0.08 %, 0.03 dB | passed | 17 |
| c806c2f | ss_hot_rclow | 4 | 50 ps, decks' options | 22.64, 51.18, 64.01, 71.50 | 18.91, 23.27, 24.81, 25.54 | 32.10, 39.06, 33.90, 33.21 | 37.77, 43.86, 44.54, 43.65 | 0.08 %, 0.10 dB | passed | 50 |
| c806c2f | ss_hot_rclow | 4 | 50 ps, vntol=1e-8 | 22.61, 51.03, 63.73, 71.00 | 18.85, 23.17, 24.71, 25.49 | 31.73, 40.16, 37.71, 33.99 | 37.79, 44.01, 44.70, 43.62 | 0.08 %, 0.10 dB | passed | 67 |
| c806c2f | ss_hot_rclow | 4 | 200 ps, decks' options | 22.84, 50.83, 63.48, 70.71 | 18.80, 23.14, 24.68, 25.46 | 33.28, 40.19, 37.62, 33.92 | 38.15, 43.97, 44.66, 43.58 | 0.08 %, 0.10 dB | passed | 19 |
| c806c2f | ss_hot_rclow | 4 | 200 ps, vntol=1e-7 | 22.53, 50.84, 63.48, 70.71 | 18.82, 23.14, 24.68, 25.46 | 31.75, 40.19, 37.62, 33.92 | 37.77, 43.98, 44.66, 43.58 | 0.08 %, 0.10 dB | passed | 17 |
| c806c2f | ss_hot_rclow | 8 | 50 ps, decks' options | 22.47, 50.73, 63.47, 70.93 | 22.65, 27.32, 28.32, 28.66 | 37.95, 31.44, 28.31, 27.98 | 33.95, 37.19, 38.24, 38.75 | 0.07 %, 0.01 dB | passed | 51 |
| c806c2f | ss_hot_rclow | 8 | 50 ps, vntol=1e-8 | 22.44, 50.61, 63.26, 70.54 | 22.59, 27.25, 28.24, 28.55 | 38.59, 33.71, 30.09, 28.34 | 33.94, 37.19, 38.24, 38.77 | 0.08 %, 0.01 dB | passed | 67 |
| c806c2f | ss_hot_rclow | 8 | 200 ps, decks' options | 22.66, 50.42, 63.01, 70.25 | 22.74, 27.21, 28.21, 28.52 | 36.07, 33.63, 30.03, 28.29 | 33.97, 37.16, 38.21, 38.75 | 0.08 %, 0.01 dB | passed | 16 |
| c806c2f | ss_hot_rclow | 8 | 200 ps, vntol=1e-7 | 22.36, 50.42, 63.01, 70.25 | 22.56, 27.22, 28.21, 28.52 | 38.47, 33.64, 30.03, 28.29 | 33.92, 37.16, 38.21, 38.75 | 0.08 %, 0.01 dB | passed | 20 |
| c806c2f | ss_hot_rclow | 40 | 50 ps, decks' options | 23.07, 52.03, 65.01, 72.59 | 27.31, 34.66, 33.70, 32.24 | 32.36, 33.14, 31.20, 30.99 | 25.03, 27.85, 29.73, 31.02 | 0.08 %, 0.12 dB | passed | 55 |
| c806c2f | ss_hot_rclow | 40 | 50 ps, vntol=1e-8 | 23.05, 51.89, 64.75, 72.13 | 27.26, 34.59, 33.66, 32.23 | 32.26, 34.26, 33.53, 31.77 | 25.02, 27.83, 29.70, 30.99 | 0.08 %, 0.12 dB | passed | 71 |
| c806c2f | ss_hot_rclow | 40 | 200 ps, decks' options | 23.26, 51.69, 64.50, 71.84 | 26.92, 34.56, 33.63, 32.20 | 33.52, 34.24, 33.47, 31.72 | 24.99, 27.81, 29.68, 30.97 | 0.08 %, 0.12 dB | passed | 17 |
| c806c2f | ss_hot_rclow | 40 | 200 ps, vntol=1e-7 | 22.96, 51.69, 64.50, 71.84 | 27.23, 34.56, 33.63, 32.20 | 32.28, 34.24, 33.47, 31.72 | 25.01, 27.81, 29.68, 30.97 | 0.08 %, 0.12 dB | passed | 16 |
| c806c2f | tt | nominal | 50 ps, decks' options | 40.14, 74.87, 89.24, 97.90 | 35.07, 35.88, 35.40, 35.10 | 31.71, 32.32, 28.95, 28.17 | 38.22, 40.25, 41.27, 42.03 | 0.06 %, 0.04 dB | passed | 50 |
| c806c2f | tt | nominal | 50 ps, vntol=1e-8 | 40.09, 74.66, 88.75, 97.23 | 35.00, 35.85, 35.49, 35.05 | 31.70, 32.88, 30.24, 28.83 | 38.24, 40.29, 41.40, 42.03 | 0.07 %, 0.04 dB | passed | 73 |
| c806c2f | tt | nominal | 200 ps, decks' options | 40.12, 74.42, 88.46, 96.90 | 35.03, 35.83, 35.47, 35.03 | 31.69, 32.85, 30.20, 28.80 | 38.22, 40.27, 41.38, 42.01 | 0.07 %, 0.04 dB | passed | 18 |
| c806c2f | tt | nominal | 200 ps, vntol=1e-7 | 39.97, 74.42, 88.46, 96.90 | 34.98, 35.83, 35.47, 35.03 | 31.67, 32.85, 30.20, 28.80 | 38.22, 40.27, 41.38, 42.01 | 0.07 %, 0.04 dB | passed | 16 |
| c806c2f | tt | 23 | 50 ps, decks' options | 37.30, 69.94, 83.72, 92.07 | 23.69, 26.31, 27.72, 28.44 | 30.58, 33.36, 29.85, 28.94 | 51.08, 52.44, 48.07, 46.18 | 0.06 %, 0.67 dB | passed | 56 |
| c806c2f | tt | 23 | 50 ps, vntol=1e-8 | 37.26, 69.76, 83.31, 91.49 | 23.62, 26.22, 27.67, 28.42 | 30.48, 33.70, 31.08, 29.55 | 51.10, 52.47, 48.22, 46.23 | 0.07 %, 0.66 dB | passed | 74 |
| c806c2f | tt | 23 | 200 ps, decks' options | 37.34, 69.53, 83.03, 91.17 | 23.40, 26.20, 27.64, 28.39 | 30.29, 33.67, 31.05, 29.52 | 52.48, 52.44, 48.18, 46.19 | 0.07 %, 0.67 dB | passed | 20 |
| c806c2f | tt | 23 | 200 ps, vntol=1e-7 | 37.14, 69.53, 83.03, 91.17 | 23.59, 26.20, 27.64, 28.39 | 30.46, 33.67, 31.05, 29.52 | 51.05, 52.43, 48.18, 46.19 | 0.07 %, 0.66 dB | passed | 16 |
| c806c2f | tt | 40 | 50 ps, decks' options | 40.77, 76.02, 90.54, 99.29 | 30.73, 36.76, 35.45, 33.53 | 33.28, 32.87, 29.31, 28.45 | 26.27, 28.36, 29.97, 31.10 | 0.06 %, 0.41 dB | passed | 51 |
| c806c2f | tt | 40 | 50 ps, vntol=1e-8 | 40.72, 75.80, 90.03, 98.58 | 30.65, 36.46, 35.35, 33.58 | 33.38, 33.56, 30.73, 29.25 | 26.26, 28.37, 29.95, 31.08 | 0.07 %, 0.40 dB | passed | 68 |
| c806c2f | tt | 40 | 200 ps, decks' options | 40.75, 75.55, 89.73, 98.25 | 30.64, 36.44, 35.33, 33.55 | 33.36, 33.52, 30.70, 29.22 | 26.26, 28.36, 29.93, 31.06 | 0.07 %, 0.40 dB | passed | 18 |
| c806c2f | tt | 40 | 200 ps, vntol=1e-7 | 40.59, 75.55, 89.73, 98.25 | 30.62, 36.44, 35.33, 33.55 | 33.35, 33.52, 30.70, 29.22 | 26.25, 28.36, 29.93, 31.06 | 0.07 %, 0.40 dB | passed | 17 |

The changes of 0.66 to 0.67 dB in tt sample 23 are on its HRR at 3f0 near 52
dBc, beyond the settling check's reach, and every run reads them alike.

The next table gives each run's worst departure from a reference over the eight
decks, with the deck where it lies. As in the settling check, an HRR that the
reference reads more than 15 dB above its row is left out. The largest step
against the reference is that of the difference between neighbouring windows.

| commit | reference | run | 4f0 | HRR at f0 | HRR at 3f0 | HRR at 2f0, apart | largest step against the reference | shortened steps | settling checks failed | core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| c806c2f | 50 ps, decks' options | 200 ps, decks' options | -1.53 % (ss_hot_rchigh) | -0.39 dB (ss_hot_rclow, sample 40) | +0.38 dB (ss_hot_rclow, sample 4) | +3.73 dB (ss_hot_rclow, sample 4) | 0.02 dB (3f0, tt, sample 23) | 47 | none | 16 to 20 |
| c806c2f | 50 ps, decks' options | 200 ps, vntol=1e-7 | -1.53 % (ss_hot_rchigh) | -0.32 dB (tt, sample 40) | +0.19 dB (ss_hot_rchigh) | +3.73 dB (ss_hot_rclow, sample 4) | 0.02 dB (2f0, ss_hot_rclow, sample 4) | 47 | none | 16 to 20 |
| c806c2f | 50 ps, vntol=1e-8 | 50 ps, decks' options | +1.17 % (ss_hot_rchigh) | +0.29 dB (tt, sample 40) | -0.21 dB (ss_hot_rchigh) | -2.33 dB (ss_hot_rclow, sample 40) | 0.02 dB (2f0, ss_hot_rclow, sample 4) | 45 | none | 47 to 56 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, decks' options | +1.10 % (ss_hot_rchigh) | -0.34 dB (ss_hot_rclow, sample 40) | +0.36 dB (ss_hot_rclow, sample 4) | +2.03 dB (ss_hot_rclow) | 0.02 dB (3f0, tt, sample 23) | 47 | none | 16 to 20 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, vntol=1e-7 | -0.41 % (ss_hot_rclow, sample 8) | -0.03 dB (ss_hot_rclow, sample 8) | -0.04 dB (ss_hot_rclow, sample 4) | -0.07 dB (ss_hot_rclow, sample 8) | 0.00 dB (3f0, tt, sample 23) | 47 | none | 16 to 20 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, chgtol=1e-15 | +1.10 % (ss_hot_rchigh) | -0.34 dB (ss_hot_rclow, sample 40) | +0.36 dB (ss_hot_rclow, sample 4) | +2.03 dB (ss_hot_rclow) | 0.02 dB (3f0, tt, sample 23) | 47 | none | 18 to 21 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, trtol=1 | +1.10 % (ss_hot_rchigh) | -0.34 dB (ss_hot_rclow, sample 40) | +0.36 dB (ss_hot_rclow, sample 4) | +2.03 dB (ss_hot_rclow) | 0.02 dB (3f0, tt, sample 23) | 47 | none | 17 to 29 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, chgtol=1e-16 | +1.10 % (ss_hot_rchigh) | -0.49 dB (tt, sample 40) | +0.36 dB (ss_hot_rclow, sample 4) | +2.03 dB (ss_hot_rclow) | 0.77 dB (3f0, tt, sample 23) | 47 to 2866 | tt, sample 40 | 17 to 21 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, method=gear | -1.99 % (ss_hot_rclow, sample 8) | -0.33 dB (ss_hot_rclow, sample 40) | -0.17 dB (ss_hot_rclow, sample 4) | -1.16 dB (ss_hot_rchigh) | 0.01 dB (3f0, tt, sample 23) | 47 | none | 18 to 24 |
| c806c2f | 50 ps, vntol=1e-8 | 200 ps, xmu=0.45 | -1.98 % (ss_hot_rclow, sample 8) | +0.45 dB (ss_hot_rchigh) | -0.25 dB (ss_hot_rchigh) | +1.25 dB (ss_hot_rclow, sample 4) | 0.01 dB (3f0, tt, sample 23) | 47 | none | 17 to 24 |
| c806c2f | 50 ps, vntol=1e-8 | 100 ps, decks' options | +1.51 % (ss_hot_rchigh) | +0.43 dB (ss_hot_rclow, sample 40) | -0.30 dB (ss_hot_rclow, sample 8) | -3.02 dB (tt, sample 40) | 0.14 dB (f0, ss_hot_rclow) | 46 | none | 28 to 33 |

#### Newton's voltage tolerance

The decks' own 50 ps runs were no fit reference. At ngspice's `vntol` of 1 µV,
both steps stray from a 50 ps run at 0.01 µV by amounts that change with the
step. Counting every figure, the 4f0 moves by up to 1.2 % and the 2f0 by up to
3.8 dB. That, rather than the step, is why 200 ps had read the nominal 2f0 1 to
3 dB away from 50 ps (section Time step). At 0.1 µV a 200 ps run reads every
figure of every deck within 0.41 % (4f0), 0.05 dB (HRRs at f0 and 3f0) and 0.12
dB (2f0) of the 50 ps run at 0.01 µV, with no HRR left out, and costs no
measurable time. At ss_hot_rclow, 0.01 µV and an absolute current tolerance of
0.1 pA gave the same 200 ps figures as 0.1 µV alone. At 200 ps the tolerance
moved only the 100 mV step, whose 4f0 fell by 0.4 to 1.5 %.

#### Integration

A charge tolerance of 1e-15 C or a truncation tolerance of 1 left every step
at 200 ps and gave exactly the decks' own figures, so their core-seconds differ
only by the machine's load. Gear and `xmu` at 0.45 damp the output and read the
4f0 up to 2.0 % low. A step of 100 ps with the decks' options reads the 4f0 and
the 2f0 further from the reference than 200 ps, and costs 1.6 to 1.9 times as
much.

A charge tolerance of 1e-16 C is the one setting that showed the hazard on this
layout. The error control then shortened steps to between 127 and 198 ps, 2194
steps in all in tt sample 40, and the HRR at f0 of that sample's 100 mV step
fell from 30.84 to 30.16 dBc between the windows, which voided the run. The same
sample at 50 ps with the same tolerance shortened no more steps than the
reference and gave its figures. In tt sample 23 the HRR at 3f0 of the 100 mV
step, near 51 dBc, stepped by 0.77 dB. With gear or `xmu` at 0.45 added to that
tolerance, the step of tt sample 40 against the reference fell only from 0.26 to
0.20 and 0.21 dB. The kicks came only where the error control shortened steps.

#### Choice

The decks run at 200 ps with `vntol=1e-7` and name the trapezoidal rule and both
tolerances, so that a change of ngspice's defaults or of sign-off's header
cannot shorten the steps unseen. A run costs 16 to 20 core-seconds, as before.
With them, at commit 20a065e on the same layout, `signoff sim
signoff/quadrupler.toml hrr --corner tt,ss_hot_rclow --samples 0` gave the
study's figures and passed both settling checks, and `signoff sim
signoff/quadrupler.toml direct --corner tt --samples 0` passed with the figures
that it gave at ngspice's default. The same `hrr` run with `--samples 40` at
each corner passed all 82 settling checks, and each run shortened only the 47
steps. Its worst sample for `mc_hrr_2f0_ss` moved from 21.21 to 20.72 dBc
(ss_hot_rclow sample 37), and for `mc_hrr_f0` at tt from 21.15 to 21.30 dBc (tt
sample 4). Against the decks' own 50 ps runs, as first planned, the 4f0 of
ss_hot_rchigh at 400 mV still reads 1.53 % low, because that reference reads it
1.17 % high.

A later layout needs `scan` over its sign-off folders. Where a run shortens
more steps than the envelope's corners, rerun its deck at 50 ps with
`vntol=1e-8` and compare.

#### The compact floorplan

The study was rerun on the compact floorplan at commit 99219a0. `scan` over the
85 folders of that commit's sign-off found 47 shortened steps in every run, the
envelope's corners only. One nominal deck and two mismatch decks were rerun at
50 ps with `vntol=1e-8` and at 200 ps with the decks' own options, and `compare`
held each 200 ps run to its 50 ps reference.

| corner, sample | 4f0 at 100 to 400 mV, 50 ps | 4f0, 200 ps against 50 ps | HRRs, 200 ps against 50 ps | kick against the reference | settling check | core-seconds, 50 ps and 200 ps |
|---|---|---|---|---|---|---|
| ss_hot_rclow, nominal | 28.26, 61.32, 74.19, 80.65 mV | -0.42 % | within 0.05 dB | 0.00 dB | passed | 63, 18 |
| ss_hot_rclow, sample 6 | 27.98, 60.81, 73.61, 80.04 mV | -0.42 % | within 0.03 dB | 0.00 dB | passed | 61, 21 |
| tt, sample 40 | 48.00, 86.88, 101.02, 108.75 mV | -0.36 % | within 0.03 dB | 0.00 dB | passed | 63, 19 |

Sample 6 is the worst sample of `mc_hrr_f0_ss` and `mc_hrr_f0`, and tt sample 40
moved most between windows on the earlier layout. No run of the compact
floorplan met a charge kick, so the settings stay as chosen above.

## Measurement

The `hrr` bench (`benches/hrr.sp`) drives each leg of `inp`/`inn` at A peak
about 1.2 V and steps A through 100, 200, 300 and 400 mV in one transient. Each
step ramps over two periods and settles for the time that section Settling
chose, 440, 340, 280 and 260 ns. Two windows of 4 whole periods follow, their
starts 5 periods apart. The largest time step is 200 ps, and the post script moves
the time points onto a grid of 25 ps by cubic spline (section Settling).
`benches/hrr_post.py` takes the FFT of each window with no window function,
applies the settling check and prints the later window's figures once per
amplitude, then the earlier window's.

Before the settling check the windows started 400 ns after start-up and 150 ns
after each step, cut from the schematic's 600 ns and 200 ns to fit CI's time;
that cut read the mismatch samples before their gates had settled.

The figures were checked once against a second method. ngspice's own Fourier
analysis of the last period, printed by the same run, agreed with the FFT at 4f0
within 0.54 % and at each of the 200 spurs above 1 % of 4f0 within 0.14 dB, in
all 85 runs of the sign-off at commit f1af905 (`python3 -m
ottprim.analysis.fourier`, which `make checks` runs with tolerances of 5 % and
1 dB). ngspice's Fourier draws straight lines between the 200 ps time points,
which lowers a 200 MHz tone by (2π · 200 MHz · 200 ps)² / 12 = 0.53 %; with the
earlier 100 ps step and linearized data the two had agreed within 0.03 %. On four runs of an earlier
bench with 10-period windows (tt, ss_hot_rclow and two mismatch samples at tt),
windows of 10, 5 and 4 periods that end at the same step gave HRRs within 0.5 dB
of each other wherever the HRR was under 50 dBc.

| item | figure |
|---|---|
| one settled four-amplitude `hrr` run, extracted block at tt, 2.04 µs at 200 ps, Newton's tolerance 1e-4, sign-off's deck and start-up file, one core of an idle machine | 29.2, 30.0 and 34.9 s of processor time over three runs |
| the same at Newton's default tolerance | 24.0, 22.3 and 26.0 s |
| the same with 288 fingers (two-finger mirror units), default tolerance | 35.9, 43.1 and 42.1 s |
| the same with 324 fingers (two-finger dummies), 2.12 µs, default tolerance | 43.1, 41.1 and 41.9 s |
| the planted fault's deck of the table in section Settling at 100 ps, 2.12 µs, with five other runs on the machine | 107 s |
| one settled `hrr` run of the compact floorplan at 200 ps and `vntol=1e-7`, rerun by the step study at commit 99219a0 with other jobs on the machine | 17.6 to 21.2 s of processor time over three decks |
| devices that Magic extracts from `quadrupler`, compact floorplan | 202 MOS fingers, 102 resistors and 130 MIM units, 434 in all |
| `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), commit d8781ff, the compact floorplan, with other jobs on the other cores | 1383 s (23.0 min), green; the quadrupler's spec check took 997 s and its faults 137 s |
| the same at commit 74380ef, the first layout's settled block, 516 devices | 2318 s (38.6 min), green; the quadrupler's spec check took 1747 s of it |
| the first layout's `.ci/run`, pinned to 2 cores, commit 6151e8f | 2196 s (36.6 min) |

The times of one run vary by up to a fifth from run to run on this machine, so
each line gives every run. A settled run fits the plan's 40 core-seconds after
three changes: the largest step went from 100 ps to 200 ps with the spline grid
(section Settling), the dummies became one finger, and the bias mirror's units
one finger each (section Layout). Newton's tighter tolerance then took back about
a fifth.

The network's rings of dummy MIM units cost little simulation time. The bias mirror has 90 fingers, one for each 10 µA unit and four dummies.

## Known weaknesses

The gates settle with a time constant of 75 to 79 ns at tt, so every settled
`hrr` run holds 2.04 µs of simulation, and each windowed bench rests on its
settling check (section Settling). The settling times were chosen on the first
layout and not chosen again for the compact floorplan; with them, every run of the
sign-off at commits f871121, ed505f5 and 99219a0 passed the settling check, at the five corners, the four
amplitudes and the 80 mismatch samples.

The settling check works close to the simulation's own resolution. At a largest
step of 100 ps it failed a run of the planted fault `half_width_top_pair` on a
numerical step of 0.7 dB (section Settling, Time step), and a draft of the
compact floorplan met charge kicks of up to 1.2 dB at 200 ps. The decks now hold
Newton's voltage tolerance at 0.1 µV, under which the error control shortens no
step of the compact floorplan's runs beyond the 47 at the envelope's corners, and
every run of the sign-off at commit 99219a0 passed the check (section Settling,
Charge tolerance and integration). No setting was found that removes a kick once
the error control starts to shorten steps. A charge tolerance of 1e-16 C brought
one back, and Gear integration and `xmu` only reduced it. A layout that makes the
error control shorten steps can therefore void a sign-off again, though never
report a wrong figure. `python3 -m ottprim.analysis.step_study scan` counts the
shortened steps of a sign-off's runs, and a count above 47 is the warning.

The `ibias` branch reads 10.06 to 10.20 µA in the supply-current windows of the
schematic instead of 10 µA; with reltol at 1e-5 a scratch run read 10.02 to
10.03 µA, so part of that excess may be numerical. That figure is from the first
layout's schematic and was not rerun with the follower.

The sink limit of the matching rows is looser than the review asked, for the
reason given in the derivation, and the hand rotation of the `phase_error`
bench misses by a factor of 2, as above.

The schematic twin holds every finger's junctions but no wiring, so it reads the
4f0 3.1 to 5.5 dB above the extracted compact floorplan at tt and ss_hot_rclow
(section Layout), not within the 1 dB that the plan asks. The sizing study ran on
an earlier twin without junctions. Three rows of HRR under mismatch are missed
after extraction (section Mismatch).

The block, the core and the drive are simulated with their wiring capacitance
only. The bias mirror's ground straps hold its legs' copy with the core's wiring
resistance included, but only the `sinks` bench at tt has shown it (section
Layout). No bench of the block, the drive or the direct comparison has been run
with R, so the resistance of the gate, tail and load wiring is not covered. The
straps also lengthen an R sign-off, since they add a mesh of `vss` resistors to
every netlist that holds the core.

Each buffer output reaches its doubler gate and its top-pair gate over routes
that mirror each other about the block's middle line, but the two gates still
differ by what lies inside their pairs: a top-pair gate carries 43.7 to 43.9 fF
and a doubler gate 34.8 to 35.3 fF, 14.5 fF of the difference to `outp` along the
top pair's straps. Each gate and its twin carry the same wiring within 0.5 fF, and
both halves the same, which is what the cancellation needs.

The buffer outputs carry 57.4 to 57.8 fF against their budget of 60 fF, most of
it in the bottom plates of the two bare arrays. A larger coupling capacitor
would cross the budget.

The network's own output wiring differs between its paths, 8.2 fF on each I
output and 16.0 fF on each Q output, and its I outputs lie closer together than
its Q outputs, so the `in` and `qn` routes differ by 9.2 µm. The quadrature
error spans about 0.95° over the corners and amplitudes, more than the stretch
rows' window of 0.8°, so no placement of the network holds them everywhere
(section Results).

The lattice's p and n legs sit in separate arrays placed as mirror images side by
side, not interdigitated in common arrays. The lattice matching rows hold without
it.

Magic writes a chip-level marker, `LOWTAPDENSITY` (81/14), into the GDS of a top
cell larger than 500 µm on both sides, where the kit's latch-up rule allows taps
up to 15 µm from a device instead of 6 µm. The first layout carried it. This
block is under 500 µm wide, and its GDS holds none; a larger block would carry
it again.

The block is 188,650 µm², 9.4 times the `area` stretch row. The network takes
96,360 µm² of it, and its lattice arrays keep their rings of dummy MIM units.
