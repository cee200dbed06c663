# Guard ring check on hand-built GDS

import random

import klayout.db as db
import pytest

from ottprim.checks import rings
from ottprim.checks.rings import CheckError, check, main

SIDES = ("left", "right", "bottom", "top")

# Ring geometry in nm, outer edge on a 6 um by 4 um box
WIDTH, HEIGHT = 6000, 4000
TAP = 410
IMPLANT_MARGIN = 125
METAL_INSET, METAL_WIDTH = 60, 290
CONTACT = 170
CONTACT_PITCH = 400
GAP = (2900, -200, 3100, 600)


def frame(inset, width):
    # Closed frame as one region
    outer = db.Box(inset, inset, WIDTH - inset, HEIGHT - inset)
    inner = db.Box(inset + width, inset + width, WIDTH - inset - width, HEIGHT - inset - width)
    return db.Region(outer) - db.Region(inner)


def contacts(sides):
    # Squares on the centre line of the tap band
    region = db.Region()
    centre, half = TAP // 2, CONTACT // 2
    for position in range(600, WIDTH - 600 + 1, CONTACT_PITCH):
        if "bottom" in sides:
            region.insert(db.Box(position - half, centre - half, position + half, centre + half))
        if "top" in sides:
            region.insert(db.Box(position - half, HEIGHT - centre - half, position + half, HEIGHT - centre + half))
    for position in range(600, HEIGHT - 600 + 1, CONTACT_PITCH):
        if "left" in sides:
            region.insert(db.Box(centre - half, position - half, centre + half, position + half))
        if "right" in sides:
            region.insert(db.Box(WIDTH - centre - half, position - half, WIDTH - centre + half, position + half))
    return region


def write_ring(path, cell="ring", gap=False, sides=SIDES, label="vss", strap_gap=False):
    """Write a p-tap ring cell with the chosen faults and return the path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    shapes = {
        rings.TAP: frame(0, TAP),
        rings.PSDM: frame(-IMPLANT_MARGIN, TAP + 2 * IMPLANT_MARGIN),
        rings.LICON: contacts(sides),
        rings.LI: frame(40, 330),
        rings.MCON: contacts(sides),
        rings.MET1: frame(METAL_INSET, METAL_WIDTH),
    }

    # Cut the bottom side of the ring or its strap
    for layer, region in shapes.items():
        if gap or (strap_gap and layer == rings.MET1):
            region = region - db.Region(db.Box(*GAP))
        top.shapes(layout.layer(*layer)).insert(region)

    # Label the metal frame halfway up its left side
    if label:
        where = db.Trans(db.Vector(METAL_INSET + METAL_WIDTH // 2, HEIGHT // 2))
        top.shapes(layout.layer(*rings.MET1_LABEL)).insert(db.Text(label, where))
    layout.write(str(path))
    return path


def test_clean_ring_passes(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds"), "ring")
    assert report.problems == []
    assert report.passed
    assert len(report.rings) == 1
    ring = report.rings[0]
    assert (ring.kind, ring.sides_contacted, ring.strapped, ring.label) == ("p", 4, True, "vss")


def test_ring_with_gap_fails(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds", gap=True), "ring")
    assert not report.passed
    assert report.problems == ["no closed p-tap ring"]


def test_ring_contacted_on_three_sides_fails(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds", sides=("left", "right", "bottom")), "ring")
    assert not report.passed
    assert report.problems == ["p-tap ring contacted on 3 of 4 sides"]


def test_ring_with_open_strap_fails(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds", strap_gap=True), "ring")
    assert not report.passed
    assert "p-tap ring has no closed metal 1 strap" in report.problems


def test_ring_without_label_fails(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds", label=None), "ring")
    assert not report.passed
    assert report.problems == ["p-tap ring strap is labelled None, not 'vss'"]


def test_ring_with_wrong_label_fails(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds", label="vdd"), "ring", label="vss")
    assert not report.passed
    assert report.problems == ["p-tap ring strap is labelled 'vdd', not 'vss'"]


def test_p_ring_is_not_an_n_ring(tmp_path):
    report = check(write_ring(tmp_path / "ring.gds"), "ring", kind="n")
    assert report.problems == ["no closed n-tap ring"]


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="no layout at"):
        check(tmp_path / "absent.gds", "absent")


def test_garbled_file_is_an_error(tmp_path):
    path = tmp_path / "ring.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(CheckError, match="not a readable GDS"):
        check(path, "ring")


def test_missing_cell_is_an_error(tmp_path):
    path = write_ring(tmp_path / "ring.gds", cell="other")
    with pytest.raises(CheckError, match="holds no cell named ring"):
        check(path, "ring")


def test_main_passes_when_every_cell_passes(tmp_path, capsys):
    write_ring(tmp_path / "ring_a.gds", cell="ring_a")
    write_ring(tmp_path / "ring_b.gds", cell="ring_b")
    assert main(["ring_a", "ring_b=p", "--gds", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "2 passed, 0 failed"


def test_main_fails_when_one_cell_fails(tmp_path, capsys):
    write_ring(tmp_path / "ring_a.gds", cell="ring_a")
    write_ring(tmp_path / "ring_open.gds", cell="ring_open", gap=True)
    assert main(["ring_a", "ring_open", "--gds", str(tmp_path)]) == 1
    output = capsys.readouterr().out.splitlines()
    assert "FAIL ring_open: no closed p-tap ring" in output
    assert output[-1] == "1 passed, 1 failed"


def test_main_fails_on_missing_file(tmp_path, capsys):
    write_ring(tmp_path / "ring_a.gds", cell="ring_a")
    assert main(["ring_a", "ring_absent", "--gds", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "1 passed, 1 failed"
