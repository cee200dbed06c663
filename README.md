# ottprim

ottprim is a Python 3.11 library of SKY130 layout primitives and the analog
blocks built from them. Each primitive is a Python generator that writes a
Magic Tcl script, draws its transistors with Magic's sky130 device
generators, and renders a SPICE schematic twin from a Jinja2 template with
the same parameters.

The first block will be a clock quadrupler, 50 MHz in and 200 MHz out at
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
| `nfet_pair` | common-centroid nfet_01v8 pair in two rows, ABBA over BAAB, a dummy unit at each row end, inside a p-tap ring | `ga gb da db s vss` |
| `ptap_ring` | p-tap guard ring strapped in metal 1 | `vss` |

The reference `nfet_pair` has 20 units of two 6 um by 0.3 um fingers per
device, 72 um² of gate each, sized for the pair_offset row of the
specification. The dummies have gate, drain and source tied to the ring.

## Sign-off

The specification is in `signoff/primitives.limits.toml` and
`signoff/quadrupler.limits.toml`, copied unchanged from the project's lock.
`signoff/primitives.toml` lists the library cells, their views and benches.

| bench | deck | row |
|---|---|---|
| `pair` | `benches/pair.sp` | pair_offset, mean plus and minus 3 sigma of the input offset over 40 fixed-seed mismatch samples |

The project's own checks run after sign-off.

| command | what it checks |
|---|---|
| `python3 -m ottprim.checks.rings` | each listed cell has a closed tap ring, contacted on four sides, strapped in metal 1 and labelled |
| `python3 -m ottprim.analysis.pelgrom` | the pair's simulated offset spread lies within 25 % of the Pelgrom value from the kit's mismatch parameters |

`doc/pair_offset.md` holds the last comparison, and `doc/design_review.rst`
the findings of the plan's review with the test or run that covers each.

## Repository

| folder | contents |
|---|---|
| `ottprim/` | Magic Tcl writer, primitives, checks and analysis |
| `templates/` | Jinja2 SPICE templates of every cell |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | pytest, with `cases/` for own inputs, `fixtures/` for outside files and `faults/` for planted faults |
| `doc/` | design review and characterisation pages |

Nothing in `build/` is committed.
