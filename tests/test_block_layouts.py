# Block layout generators, checked without Magic

import pytest

from ottprim.blocks import core_layout, drive_layout, floorplan, top_layout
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


def test_core_halves_are_mirror_images(core):
    placed = placements(core)
    for first, second in (("xtop_a", "xtop_b"), ("xdoubler_a", "xdoubler_b"), ("xbypass_a", "xbypass_b")):
        assert placed[first][0] != placed[second][0] or first == "xbypass_a"
        assert " h " in placed[second][1] + " " and " 0 " in placed[first][1] + " "
    # Twin gate pins sit at mirrored x on the top edge
    for a, b in (("tap", "tbp"), ("tan", "tbn"), ("dap", "dbp"), ("dan", "dbn")):
        xa = sum(core.pins[a][0].box[0::2]) // 2
        xb = sum(core.pins[b][0].box[0::2]) // 2
        assert xa == -xb, (a, b)


def test_drive_paths_are_mirror_images_and_meet_the_core(core, drive):
    for a, b in (("ip", "qp"), ("in", "qn")):
        xa = sum(drive.pins[a][0].box[0::2]) // 2
        xb = sum(drive.pins[b][0].box[0::2]) // 2
        assert xa == -xb, (a, b)
    for gate in ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "iref", "tail_i", "tail_q"):
        assert drive.pins[gate][0].box[0::2] == core.pins[gate][0].box[0::2], gate


def test_drive_twin_gate_tracks_span_the_same_width(drive):
    # Gate tracks are the metal 4 wires GATE_TRACK wide; twins must share their span
    half = drive_layout.GATE_TRACK // 2
    spans = {}
    for line in drive.layout.lines:
        if line.endswith("paint m4"):
            x0, y0, x1, y1 = (int(value) for value in line.split(";")[0].split()[1:])
            if y1 - y0 == 2 * half:
                spans.setdefault(y0 + half, (x0, x1))
    tracks = {}
    low = min(spans)
    pitch = drive_layout.GATE_PITCH
    for index, name in enumerate(drive_layout.TRACK_ROWS):
        y = low + index * pitch
        if y in spans:
            tracks[name] = spans[y]
    for gate, twin in drive_layout.TWIN.items():
        assert tracks[gate] == tracks[twin], (gate, twin)


def test_network_outputs_step_equally_to_the_buffers(top):
    # The I outputs step left as far as the Q outputs step right
    routes = []
    for line in top.layout.lines:
        if line.endswith("paint m4"):
            x0, y0, x1, y1 = (int(value) for value in line.split(";")[0].split()[1:])
            if y1 - y0 == floorplan.TRACK["m4"] and x1 - x0 > 2 * (y1 - y0):
                routes.append(x1 - x0)
    assert len(routes) >= 4
    i_mean = (routes[0] + routes[1]) / 2
    q_mean = (routes[2] + routes[3]) / 2
    assert i_mean == pytest.approx(q_mean, abs=200)
