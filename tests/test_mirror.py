# Mirror generator and its second run

import re

import klayout.db as db
import pytest

from ottprim import library, magic, spice
from ottprim.analysis import second_run
from ottprim.analysis.second_run import RunError, compare_mirror, copy_error, signoff_value
from ottprim.checks.layout import check
from ottprim.primitives import junctions, mirror, mosrows, nfet_pair, rings
from ottprim.primitives.mosrows import Unit

IREF = 10e-6

# Farthest a point of a ground rail may lie from a ground strap or the ring's side, in um
STRAP_REACH_UM = 3.5

# The quadrupler's fan-out: two tail sinks, two buffer tails and a reference leg
FAN_OUT = mirror.MirrorSize(w=8.0, l=2.0, ratio=40, iref_ua=10.0, outputs=(12, 12, 6, 6, 4))
# Junctions of the fan-out's two-finger unit, each strip 0.29 um across an 8 um finger
JUNCTIONS = r"ad=2\.32 as=4\.64 pd=16\.58 ps=33\.16"
TAILS = mirror.MirrorSize(w=4.0, l=1.0, ratio=24, iref_ua=10.0, outputs=(12, 12))
# The quadrupler's bias mirror, one finger a unit
ONE_FINGER = mirror.MirrorSize(w=16.0, l=2.0, ratio=42, iref_ua=10.0, outputs=(12, 12, 8, 8, 2), fingers=1)

# The reference mirror's netlist as it was before the output legs
REFERENCE_HEAD = """\
* mirror: low-voltage cascode nfet mirror, 1 to 20, 10.0 uA in
* Rendered by ottprim from templates/mirror.spice.j2. Units are two 4.0 um by 1.0 um
* fingers; the SPICE w, areas and perimeters are totals over both. The bias resistor holds the mirror
* devices at 0.2 V of drain voltage below the cascodes' gate. Dummies are left out.
.subckt mirror iref out vss
XR iref y vss sky130_fd_pr__res_xhigh_po_0p35 l=2.75
XM1 p y vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM3 y iref p vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
"""
REFERENCE_UNIT = """\
XM2_{index} q y vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4_{index} out iref q vss sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
"""


def sweep(low, high):
    # Build a straight sweep from 0.35 V to 1.2 V
    return [(0.35 + index * 0.05, low + (high - low) * index / 17) for index in range(18)]


def test_size_validation():
    for ratio in (3, 0, 2.0):
        with pytest.raises(ValueError, match="even whole ratio"):
            mirror.MirrorSize(4.0, 1.0, ratio, 10.0)
    with pytest.raises(ValueError, match="reference current"):
        mirror.MirrorSize(4.0, 1.0, 20, -10.0)
    with pytest.raises(ValueError, match="mirror: finger width"):
        mirror.MirrorSize(-4.0, 1.0, 20, 10.0)


def test_input_units_sit_at_the_centroid():
    size = mirror.MirrorSize(4.0, 1.0, 20, 10.0)
    for row in mirror.rows(size):
        middle = len(row) // 2
        assert row[middle].drain in ("p", "y")
        assert sum(1 for unit in row if unit.drain in ("p", "y")) == 1
        assert row[:middle] == row[middle + 1:][::-1]


def test_bias_resistor_follows_the_reference_current():
    assert mirror.MirrorSize(4.0, 1.0, 20, 10.0).bias_ohm == pytest.approx(20e3)
    assert mirror.MirrorSize(4.0, 1.0, 20, 5.0).resistor_l > mirror.MirrorSize(4.0, 1.0, 20, 10.0).resistor_l


def test_template_repeats_the_output_units():
    text = spice.render("mirror.spice.j2", name="mirror", w=4.0, l=1.0, ratio=4, iref_ua=10.0, shift_v=0.2, resistor_l=2.75,
                        outputs=[], fingers=2, junctions=junctions.unit(4.0, 1.0, 2))
    assert ".subckt mirror iref out vss" in text
    assert sum(line.startswith("XM2_") for line in text.splitlines()) == 4
    assert sum(line.startswith("XM4_") for line in text.splitlines()) == 4
    assert " m=" not in text


def render_legs(size: mirror.MirrorSize, name: str = "fan_out") -> str:
    # Render a size's netlist the way a block does
    return spice.render("mirror.spice.j2", name=name, w=size.w, l=size.l, ratio=size.ratio, iref_ua=size.iref_ua,
                        shift_v=mirror.BIAS_SHIFT_V, resistor_l=size.resistor_l, outputs=list(size.outputs),
                        fingers=size.fingers, junctions=junctions.unit(size.w, size.l, size.fingers))


def legs_of(row: list) -> list:
    # Name each unit of a mirror row by its drain, the input unit by p
    return [unit.drain for unit in row]


@pytest.mark.parametrize("outputs, ratio, message", [
    ((12, 7, 5), 24, r"leg 2 needs an even whole number of at least 2 units.*not 7"),
    ((20, 0), 20, r"leg 2 needs an even whole number of at least 2 units.*not 0"),
    ((12, 12), 20, r"ratio 20 is not the sum 24 of its output legs \(12, 12\)"),
    ((4, 12), 20, r"ratio 20 is not the sum 16"),
    ([12, 12], 24, r"outputs must be a tuple"),
], ids=["odd", "zero", "sum_above", "sum_below", "list"])
def test_refused_output_legs(outputs, ratio, message):
    with pytest.raises(ValueError, match=message):
        mirror.MirrorSize(8.0, 2.0, ratio, 10.0, outputs)


def test_too_many_tracks_are_refused_as_a_mirror_error():
    with pytest.raises(ValueError, match=r"^mirror: a 4\.0 um finger has no room for 12 tracks"):
        mirror.MirrorSize(4.0, 1.0, 40, 10.0, (12, 12, 6, 6, 4))
    assert mirror.MirrorSize(4.0, 1.0, 40, 10.0, (20, 20)).legs[1] == mirror.Leg(20, "q2", "out2")


@pytest.mark.parametrize("outputs", [(12, 4), (4, 12), (12, 12, 6, 6, 4), (2, 2, 2)], ids=str)
def test_each_leg_is_mirror_symmetric_about_the_input_unit(outputs):
    size = mirror.MirrorSize(8.0, 2.0, sum(outputs), 10.0, outputs)
    bottom, top = mirror.rows(size)
    middle = len(bottom) // 2
    print(f"{outputs}: {' '.join(legs_of(bottom))}", flush=True)
    assert len(bottom) == len(top) == size.ratio + 1
    assert bottom[middle] == Unit("y", "p", "vss") and top[middle] == Unit("x", "y", "p")
    for row in (bottom, top):
        assert row[:middle] == row[middle + 1:][::-1]

    # Check count, centroid and stacking of each leg
    for number, count in enumerate(outputs, start=1):
        columns = [column for column, unit in enumerate(bottom) if unit.drain == f"q{number}"]
        assert len(columns) == count
        assert sum(column < middle for column in columns) == count // 2
        assert sum(columns) == count * middle
        for column in columns:
            assert bottom[column] == Unit("y", f"q{number}", "vss")
            assert top[column] == Unit("x", f"out{number}", f"q{number}")


@pytest.mark.parametrize("size, pairs", [(TAILS, [("q1", "q2")]), (FAN_OUT, [("q1", "q2"), ("q3", "q4")])], ids=["tails", "fan_out"])
def test_equal_legs_interleave(size, pairs):
    bottom = legs_of(mirror.rows(size)[0])
    half = bottom[:len(bottom) // 2]
    for first, second in pairs:
        # Walk the half row; the two legs may never lead by more than one unit
        lead = 0
        for name in half:
            lead += (name == first) - (name == second)
            assert abs(lead) <= 1, f"{first} and {second} sit in blocks: {' '.join(half)}"

        # Check the legs sit at the same mean distance from the input unit, within one column
        distance = {name: sum(len(half) - column for column, other in enumerate(half) if other == name) for name in (first, second)}
        assert abs(distance[first] - distance[second]) <= 1


def test_template_gives_each_leg_its_ports_and_units():
    text = render_legs(FAN_OUT)
    lines = text.splitlines()
    assert ".subckt fan_out iref out1 out2 out3 out4 out5 vss" in lines
    assert FAN_OUT.ports == ["iref", "out1", "out2", "out3", "out4", "out5", "vss"]
    for number, count in enumerate(FAN_OUT.outputs, start=1):
        mirrors = [line for line in lines if re.fullmatch(rf"XM2_{number}_\d+ q{number} y vss vss sky130_fd_pr__nfet_01v8 w=16\.0 l=2\.0 nf=2 {JUNCTIONS}", line)]
        cascodes = [line for line in lines if re.fullmatch(rf"XM4_{number}_\d+ out{number} iref q{number} vss sky130_fd_pr__nfet_01v8 w=16\.0 l=2\.0 nf=2 {JUNCTIONS}", line)]
        assert len(mirrors) == len(cascodes) == count
    assert sum(line.startswith(("XM2_", "XM4_")) for line in lines) == 2 * FAN_OUT.ratio
    assert " out " not in text and "XM2_0 " not in text
    assert " m=" not in text
    assert lines[-1] == ".ends fan_out"


def test_template_refuses_a_missing_outputs_list():
    with pytest.raises(spice.RenderError, match="'outputs' is undefined"):
        spice.render("mirror.spice.j2", name="mirror", w=4.0, l=1.0, ratio=4, iref_ua=10.0, shift_v=0.2, resistor_l=2.75,
                     fingers=2)
    with pytest.raises(spice.RenderError, match="'fingers' is undefined"):
        spice.render("mirror.spice.j2", name="mirror", w=4.0, l=1.0, ratio=4, iref_ua=10.0, shift_v=0.2, resistor_l=2.75,
                     outputs=[])
    with pytest.raises(spice.RenderError, match="'junctions' is undefined"):
        spice.render("mirror.spice.j2", name="mirror", w=4.0, l=1.0, ratio=4, iref_ua=10.0, shift_v=0.2, resistor_l=2.75,
                     outputs=[], fingers=2)


def test_one_finger_units_render_one_finger_each():
    size = mirror.MirrorSize(w=16.0, l=2.0, ratio=24, iref_ua=10.0, outputs=(12, 12), fingers=1)
    lines = render_legs(size).splitlines()
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 2 * (24 + 1)
    assert all(line.endswith("w=16.0 l=2.0 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58") for line in devices)
    assert "Units are one 16.0 um by 2.0 um" in lines[1]


@pytest.mark.parametrize("fingers", [0, 3, True])
def test_units_of_other_finger_counts_fail(fingers):
    with pytest.raises(ValueError, match="one or two fingers"):
        mirror.MirrorSize(w=16.0, l=2.0, ratio=24, iref_ua=10.0, outputs=(12, 12), fingers=fingers)


def test_reference_instance_is_unchanged():
    size = library.MIRROR
    assert size.outputs == () and size.ports == ["iref", "out", "vss"]

    # Compare the rows with the single-output rows
    half = size.ratio // 2
    assert mirror.rows(size) == [
        [Unit("y", "q", "vss")] * half + [Unit("y", "p", "vss")] + [Unit("y", "q", "vss")] * half,
        [Unit("x", "out", "q")] * half + [Unit("x", "y", "p")] + [Unit("x", "out", "q")] * half,
    ]

    # Compare the netlist text byte for byte
    cell = library.CELLS["mirror"]
    expected = REFERENCE_HEAD + "".join(REFERENCE_UNIT.format(index=index) for index in range(20)) + ".ends mirror\n"
    assert spice.render(cell.template, **cell.params) == expected


def test_cell_labels_every_leg_in_port_order():
    assert mirror.mirror_cell(library.MIRROR).ports == ["iref", "out", "vss"]
    assert mirror.mirror_cell(FAN_OUT, "fan_out").ports == FAN_OUT.ports


def test_magic_draws_the_output_legs_clean(tmp_path):
    # Runs Magic three times, about 8 s; fails if Magic is missing
    for name, size in (("fan_out", FAN_OUT), ("tails", TAILS), ("one_finger", ONE_FINGER)):
        print(f"drawing {name} {size.outputs} with Magic", flush=True)
        result = magic.run(mirror.mirror_cell(size, name), tmp_path)
        assert result.drc_count == 0, result.drc_reasons
        width, height = (result.bbox[2] - result.bbox[0]) * 0.005, (result.bbox[3] - result.bbox[1]) * 0.005
        print(f"{name}: {width:.2f} x {height:.2f} um, Magic DRC clean", flush=True)

        # Count the fingers, a one-finger dummy at each row end included, and check the ring and row ends
        report = check(result.gds, name, "mirror")
        assert report.passed, report.problems
        assert len(report.devices) == 2 * (size.fingers * (size.ratio + 1) + 2)
        print(f"{name}: {len(report.devices)} MOS fingers; {'; '.join(report.found)}", flush=True)

        # Count the tap islands: the ring alone, or the ring and a strip between rows of 16 um fingers
        layout = db.Layout()
        layout.read(str(result.gds))
        taps = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(65, 44))).merged()
        print(f"{name}: {taps.count()} tap islands", flush=True)
        assert taps.count() == (2 if size.w > 13.0 else 1)


def test_copy_error_takes_the_worst_end_in_either_order():
    assert copy_error(sweep(199e-6, 202e-6), IREF, 20) == pytest.approx(1.0)
    assert copy_error(sweep(196e-6, 201e-6), IREF, 20) == pytest.approx(2.0)


def test_agreement_just_inside_and_past_the_tolerance():
    assert second_run.agree(1.0, 1.49) and second_run.agree(1.49, 1.0)
    assert not second_run.agree(1.0, 1.51) and not second_run.agree(1.51, 1.0)
    assert not second_run.agree(0.0, 1.0)


def test_compare_catches_a_factor_of_two_and_a_swapped_sense():
    points = sweep(199.6e-6, 200.3e-6)
    assert compare_mirror(points, IREF, 20, 0.2) == []
    assert any("apart" in problem for problem in compare_mirror(points, IREF, 20, 0.4))
    falling = [(volts, 400e-6 - current) for volts, current in points]
    assert any("wrong sense" in problem for problem in compare_mirror(falling, IREF, 20, 0.2))


def test_signoff_value_refuses_missing_double_and_garbled(tmp_path):
    with pytest.raises(RunError, match="no values table"):
        signoff_value(tmp_path / "none.csv", "mirror_copy", "tt")
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nmirror_copy,tt,0.2,%,layout\nmirror_copy,ss_hot_rclow,0.4,%,layout\n")
    assert signoff_value(table, "mirror_copy", "tt") == 0.2
    assert signoff_value(table, "mirror_copy", "ss_hot_rclow") == 0.4
    table.write_text("row,where,value,unit,netlist\nmirror_copy,tt,0.2,%,layout\nmirror_copy,tt,0.2,%,layout\n")
    with pytest.raises(RunError, match="2 values"):
        signoff_value(table, "mirror_copy", "tt")
    table.write_text("row,where,value,unit,netlist\nmirror_copy,tt,high,%,layout\n")
    with pytest.raises(RunError, match="not a number"):
        signoff_value(table, "mirror_copy", "tt")


def test_sweep_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(RunError, match="no netlist"):
        second_run.mirror_sweep(tmp_path / "mirror.spice", IREF)


def test_sweep_fails_on_a_broken_netlist(tmp_path):
    netlist = tmp_path / "mirror.spice"
    netlist.write_text(".subckt mirror iref out vss\nXM1 out iref vss vss no_such_model w=1 l=1\n.ends mirror\n")
    with pytest.raises(RunError):
        second_run.mirror_sweep(netlist, IREF)


def grounded_sources(size: mirror.MirrorSize) -> int:
    # Count the source columns on vss, two to a two-finger unit
    return sum(size.fingers for row in mirror.rows(size) for unit in row if unit.source == "vss")


@pytest.mark.parametrize("size", [ONE_FINGER, library.MIRROR], ids=["one_finger", "reference"])
def test_every_grounded_source_has_its_own_strap(size):
    _, placed = mirror.mirror_drawn(size)
    straps = placed.ground_straps
    print(f"{size.outputs or size.ratio}: {len(straps)} ground straps, tap strips at {placed.strips}", flush=True)
    assert len(straps) == grounded_sources(size)

    # Check each strap reaches the ring's metal below and the tap strip above, if there is one
    for x0, y0, x1, y1 in straps:
        assert x1 - x0 >= 2 * mosrows.STRIP_HALF
        assert y0 <= rings.M1_INSET + rings.M1_WIDTH
        if placed.strips:
            assert placed.strips[0] <= y1 <= placed.strips[0] + rings.TAP_WIDTH
    assert bool(placed.strips) == (size.w > 13.0)

    # Measure the longest stretch of the rail between straps or the ring's sides
    ends = [rings.M1_INSET + rings.M1_WIDTH, placed.outline[2] - rings.M1_INSET - rings.M1_WIDTH]
    places = sorted([*ends, *((x0 + x1) // 2 for x0, _, x1, _ in straps)])
    reach = max(high - low for low, high in zip(places, places[1:])) / 2 * 0.005
    print(f"farthest point of the rail from ground: {reach:.2f} um", flush=True)
    assert reach <= STRAP_REACH_UM


def test_ground_straps_leave_other_rows_alone():
    # Draw the pair with and without ground straps; its sources are not on ground
    pair = nfet_pair.PairSize(4.0, 0.5, 4)
    scripts = []
    for straps in (False, True):
        layout = magic.Layout("pair_only")
        placed = mosrows.draw(layout, mosrows.Finger(4.0, 0.5), nfet_pair.rows(pair), swap=nfet_pair.SWAP, ground_straps=straps)
        assert placed.ground_straps == []
        scripts.append(layout.lines)
    assert scripts[0] == scripts[1]

    # Strap only the lower of two grounded rows that have no tap strip between them
    grounded = [Unit("g", "d", "vss")] * 4
    placed = mosrows.draw(magic.Layout("two_rows"), mosrows.Finger(4.0, 0.5), [grounded, grounded], ground_straps=True)
    assert placed.strips == [] and len(placed.ground_straps) == 8
    assert {y0 for _, y0, _, _ in placed.ground_straps} == {rings.M1_INSET}


def ring_joined_columns(gds) -> list:
    """For each diffusion from the bottom row up and left to right, its contact columns and those in the ring's metal 1."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged()
    ring = [polygon for polygon in metal.each() if polygon.bbox() == metal.bbox()]
    assert len(ring) == 1, "no metal 1 piece spans the ring"
    ring = db.Region(ring[0])
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    contacts = db.Region(top.begin_shapes_rec(layout.layer(66, 44)))
    found = []
    for piece in sorted(diffusion.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        inside = contacts & db.Region(piece)
        columns = {contact.bbox().center().x for contact in inside.each()}
        joined = {contact.bbox().center().x for contact in inside.inside(ring).each()}
        found.append((piece.bbox().bottom, len(columns), len(joined)))
    return found


@pytest.mark.parametrize("size", [ONE_FINGER, library.MIRROR], ids=["one_finger", "reference"])
def test_magic_joins_every_grounded_source_to_the_ring_in_metal_1(tmp_path, size):
    # Runs Magic once, about 3 s; fails if Magic is missing
    print(f"drawing the mirror {size.outputs or size.ratio} with Magic", flush=True)
    result = magic.run(mirror.mirror_cell(size, "strapped"), tmp_path)
    assert result.drc_count == 0, result.drc_reasons
    found = ring_joined_columns(result.gds)
    bottoms = sorted({bottom for bottom, _, _ in found})
    assert len(bottoms) == 2 and len(found) == 2 * (size.ratio + 3)

    # Expect the dummies wholly joined, each mirror unit by its sources only, and no cascode
    for row, bottom in enumerate(bottoms):
        pieces = [(columns, joined) for low, columns, joined in found if low == bottom]
        assert all(columns == joined == 2 for columns, joined in (pieces[0], pieces[-1]))
        units = pieces[1:-1]
        assert all(columns == size.fingers + 1 for columns, _ in units)
        assert [joined for _, joined in units] == [size.fingers if row == 0 else 0] * len(units)
        print(f"row {row + 1}: {sum(joined for _, joined in units)} source columns joined to the ring", flush=True)


@pytest.mark.xfail(strict=True, reason="a one-finger unit with a gate of 0.35 um or less leaves its gate pad metal under "
                                       "the kit's minimum metal 1 area (met1.6); seen before the ground straps too")
def test_one_finger_units_with_short_gates_draw_clean(tmp_path):
    # Runs Magic once, about 2 s; fails if Magic is missing
    size = mirror.MirrorSize(4.0, 0.35, 4, 10.0, fingers=1)
    print("drawing a one-finger mirror with 0.35 um gates", flush=True)
    result = magic.run(mirror.mirror_cell(size, "short_gates"), tmp_path)
    assert result.drc_count == 0, result.drc_reasons
