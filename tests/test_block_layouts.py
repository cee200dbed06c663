# Block layout generators, checked without Magic

import pytest

from ottprim.blocks import core_layout, drive_layout, floorplan, qaf_layout, top_layout
from ottprim.magic import Layout, LayoutError


def placements(drawn: floorplan.Drawn) -> dict:
    """Each placed child's instance name, cell and getcell line."""
    found = {}
    for line in drawn.layout.lines:
        if "getcell" in line:
            parts = line.split(";")
            cell = parts[1].split()[1]
            name = parts[2].split()[1]
            found[name] = (cell, parts[1].strip())
    return found


@pytest.fixture(scope="module")
def core():
    print("drawing the core", flush=True)
    return core_layout.draw()


@pytest.fixture(scope="module")
def drive():
    print("drawing the drive", flush=True)
    return drive_layout.draw()


@pytest.fixture(scope="module")
def top():
    print("drawing the top cell", flush=True)
    return top_layout.draw()


def test_turns_match_magic_getcell():
    # Magic put a 100 by 50 child placed with h at (1000, 2000) on x 900..1000, y 2000..2050
    drawn = floorplan.Drawn(Layout("child"), {}, (0, 0, 100, 50))
    assert floorplan.Placed(drawn, "x", 1000, 2000, "h").outline == (900, 2000, 1000, 2050)
    assert floorplan.Placed(drawn, "x", 1000, 2000, "v").outline == (1000, 1950, 1100, 2000)
    assert floorplan.Placed(drawn, "x", 1000, 2000, "180").outline == (900, 1950, 1000, 2000)


def test_place_puts_the_lower_left_corner_where_asked():
    parent = Layout("parent")
    drawn = floorplan.Drawn(Layout("child"), {}, (10, 20, 110, 70))
    for turn in floorplan.TURNS:
        placed = floorplan.place(parent, drawn, f"x{turn}", 500, 600, turn)
        assert placed.outline[:2] == (500, 600), turn


def test_a_cell_cannot_hold_itself_or_a_namesake():
    parent = Layout("parent")
    with pytest.raises(LayoutError, match="cannot hold itself"):
        parent.place(parent, "x", 0, 0)
    parent.place(Layout("child"), "x1", 0, 0)
    with pytest.raises(LayoutError, match="both named child"):
        parent.place(Layout("child"), "x2", 0, 0)


def test_ports_follow_the_schematic_order(core, drive, top):
    assert list(core.pins) == list(core_layout.PORTS)
    assert list(drive.pins) == list(drive_layout.PORTS)
    assert list(top.pins) == list(top_layout.PORTS)
    for drawn, order in ((core, core_layout.PORTS), (drive, drive_layout.PORTS), (top, top_layout.PORTS)):
        labelled = [line.split()[1] for line in drawn.layout.lines if line.startswith("port ")]
        assert labelled == list(order)


def centre_of(pin) -> tuple:
    x0, y0, x1, y1 = pin.box
    return (x0 + x1) / 2, (y0 + y1) / 2


def test_mirror_frame_turns_what_it_places():
    # A child placed with h through a frame of (-1, -1) lands turned by v at the point image of its origin
    parent = Layout("parent")
    frame = floorplan.Frame(parent, -1, -1)
    frame.place(Layout("child"), "x1", 100, 200, "h")
    assert parent.lines[-1].split(";")[1].strip() == "getcell child v child 0 0 parent -100 -200"
    frame.paint("m1", 10, 20, 30, 40)
    assert parent.lines[-1] == "box -30 -40 -10 -20; paint m1"


def test_core_halves_are_point_images(core):
    placed = placements(core)
    turned = {"0": "180", "h": "v"}
    for first, second in (("xtop_a", "xtop_b"), ("xdoubler_a", "xdoubler_b")):
        a, b = placed[first][1].split(), placed[second][1].split()
        assert turned[a[2]] == b[2], (first, second)
        assert (int(b[-2]), int(b[-1])) == (-int(a[-2]), -int(a[-1])), (first, second)
    # Each gate's pin is the point image of its twin path's
    for a, b in (("tap", "tbp"), ("tan", "tbn"), ("dap", "dbp"), ("dan", "dbn")):
        xa, ya = centre_of(core.pins[a][0])
        xb, yb = centre_of(core.pins[b][0])
        assert (xa, ya) == (-xb, -yb), (a, b)


def test_twin_gates_mirror_about_their_pair_axis(core):
    axis = core_layout.ROW_GAP + core_layout.drawn_parts(core_layout.CORE)["top_pair_a"].height // 2
    for upper, lower in (("dap", "dan"), ("tap", "tan")):
        xu, yu = centre_of(core.pins[upper][0])
        xl, yl = centre_of(core.pins[lower][0])
        assert xu == xl and yu - axis == axis - yl, (upper, lower)


def test_drive_paths_are_mirror_images_and_meet_the_core(core, drive):
    for a, b in (("ip", "qp"), ("in", "qn")):
        xa, ya = centre_of(drive.pins[a][0])
        xb, yb = centre_of(drive.pins[b][0])
        assert (xa, ya) == (-xb, yb), (a, b)
    for gate in ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "iref", "tail_i", "tail_q"):
        assert drive.pins[gate][0].box == core.pins[gate][0].box, gate
    # The drive's supply riser lands on the core's supply track
    assert drive.pins["vdd"][0].box == core.pins["vdd"][0].box


def test_each_buffer_reaches_its_arrays_over_mirrored_routes(drive):
    # The arrays of one buffer output sit at mirrored heights about y = 0, on the buffer's side
    corners = {}
    for line in drive.layout.lines:
        if "getcell drive_coupling" in line:
            parts = line.split(";")
            name = parts[2].split()[1].removeprefix("xcoupling_")
            corners[name] = (int(parts[1].split()[-2]), int(parts[1].split()[-1]), parts[1].split()[2])
    assert len(corners) == 8
    for output, (first, second) in drive_layout.COUPLING.items():
        a, b = corners[first], corners[second]
        assert a[0] == b[0] and a[1] == -b[1], (output, first, second)
        assert {a[2], b[2]} in ({"0", "v"}, {"h", "180"}), (output, first, second)


def test_network_routes_step_alike_for_both_paths(top):
    # The routes across the channel are the first metal 4 wires one track wide that the top cell draws;
    # the p routes step alike, and the n routes differ by the network's own spacing difference
    steps = {}
    for line in top.layout.lines:
        if line.endswith("paint m4"):
            x0, y0, x1, y1 = (int(value) for value in line.split(";")[0].split()[1:])
            if y1 - y0 == floorplan.TRACK["m4"] and x1 - x0 > 2 * (y1 - y0):
                steps[len(steps)] = x1 - x0
    assert len(steps) >= len(top_layout.LEVELS)
    found = dict(zip(top_layout.LEVELS, steps.values()))
    print(f"channel steps in 5 nm units: {found}", flush=True)
    assert found["ip"] == pytest.approx(found["qp"], abs=2)
    network = qaf_layout.draw()
    spacing = {path: abs(centre_of(network.pins[p][0])[0] - centre_of(network.pins[n][0])[0])
               for path, p, n in (("i", "ip", "in"), ("q", "qp", "qn"))}
    assert abs(found["in"] - found["qn"]) == pytest.approx(abs(spacing["q"] - spacing["i"]), abs=2)
