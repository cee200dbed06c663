# PNP array sizing, netlist, Magic build and layout check

import math
import re
import shutil

import klayout.db as db
import pytest
from layout_edits import edited

from ottprim import magic
from ottprim.checks.layout import PNP_MARK, check, main
from ottprim.checks.rings import DIFF, NWELL, PSDM, TAP
from ottprim.primitives import rings
from ottprim.primitives.pnp_array import UNITS, PnpArraySize, pnp_array_cell
from ottprim.spice import render

REFERENCE = PnpArraySize(3.40, 3.40)
SMALL = PnpArraySize(0.68, 0.68)


def netlist(size: PnpArraySize, name: str = "pnp_array") -> str:
    # Render the twin with the size's own parameters
    return render("pnp_array.spice.j2", name=name, w=size.w, l=size.l)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (0.68, 3.40), (3.4, 0.68), (0.0, 0.0), (-3.4, -3.4)])
def test_size_without_a_model_is_refused(w, l):
    with pytest.raises(ValueError, match=rf"emitter {re.escape(str(w))} x {re.escape(str(l))} um has no pnp_05v5 model in the kit"):
        PnpArraySize(w, l)


@pytest.mark.parametrize("value", ["3.4", None, math.nan, math.inf, True, [3.4]])
def test_garbled_size_is_refused(value):
    with pytest.raises(ValueError, match=r"pnp_array emitter w .* is not a length in um"):
        PnpArraySize(value, 3.40)
    with pytest.raises(ValueError, match=r"pnp_array emitter l .* is not a length in um"):
        PnpArraySize(3.40, value)


def test_size_is_frozen():
    with pytest.raises(AttributeError):
        REFERENCE.w = 0.68


@pytest.mark.parametrize("size, model", [(REFERENCE, "W3p40L3p40"), (SMALL, "W0p68L0p68")])
def test_model_follows_the_size(size, model):
    assert size.model == f"sky130_fd_pr__pnp_05v5_{model}"
    assert size.kind == f"pnp_05v5_{model}"
    assert size.kind in magic.DEVICES
    assert size.unit is UNITS[(size.w, size.l)]


@pytest.mark.parametrize("size, model", [(REFERENCE, "W3p40L3p40"), (SMALL, "W0p68L0p68")])
def test_netlist_is_one_unit_against_eight(size, model):
    text = netlist(size)
    lines = text.splitlines()
    assert lines[1] == "* Rendered by ottprim from templates/pnp_array.spice.j2"
    assert ".subckt pnp_array e1 e8 b vss" in lines
    assert text.rstrip().endswith(".ends pnp_array")
    devices = re.findall(rf"^XQ\S+ vss b (e1|e8) sky130_fd_pr__pnp_05v5_{model}$", text, re.M)
    assert sorted(devices) == ["e1"] + ["e8"] * 8
    assert " m=" not in text


def test_netlist_takes_the_cell_name():
    assert ".subckt ptat_core e1 e8 b vss" in netlist(REFERENCE, name="ptat_core").splitlines()


def test_layout_places_nine_units_and_labels_every_port():
    layout = pnp_array_cell(REFERENCE)
    devices = [line for line in layout.lines if line.startswith("ottprim_device ")]
    assert len(devices) == 9
    assert all(" sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 " in line for line in devices)
    assert layout.ports == ["e1", "e8", "b", "vss"]
    labels = dict(re.findall(r"; label (\S+) c (\S+)$", "\n".join(layout.lines), re.M))
    assert labels == {"e1": "m3", "e8": "m2", "b": "m1", "vss": "m1"}


def test_single_unit_sits_in_the_middle():
    layout = pnp_array_cell(REFERENCE)
    places = {}
    for line in layout.lines:
        if line.startswith("ottprim_device "):
            _, name, _, x, y, _ = line.split(" ", 5)
            places[name] = (int(x), int(y))
    xs = sorted({x for x, _ in places.values()})
    ys = sorted({y for _, y in places.values()})
    assert places["q1"] == (xs[1], ys[1])
    assert len(xs) == len(ys) == 3


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Draw both sizes once with Magic, about 5 s
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the pnp array tests need it")
    folder = tmp_path_factory.mktemp("build")
    results = {}
    for name, size in (("pnp_array", REFERENCE), ("pnp_small", SMALL)):
        print(f"drawing {name} ({size.kind}) with Magic into {folder}", flush=True)
        results[name] = magic.run(pnp_array_cell(size, name=name), folder)
    return results


@pytest.mark.parametrize("name", ["pnp_array", "pnp_small"])
def test_magic_builds_clean_array(built, name):
    result = built[name]
    assert result.drc_count == 0, result.drc_reasons
    assert result.gds.is_file() and result.gds.stat().st_size > 0


def test_reference_array_outline(built):
    # Three 6.44 um pitches of units and the ring's clearance on both sides
    x0, y0, x1, y1 = built["pnp_array"].bbox
    assert (x1 - x0, y1 - y0) == (4320, 4320)


def delete_outer_ring(layout, top):
    # Remove the tap shapes in the ring's band at the cell's edge, keeping the units' own taps
    inner = top.bbox().enlarged(-(rings.TAP_WIDTH * 5 + 10), -(rings.TAP_WIDTH * 5 + 10))
    shapes = top.shapes(layout.find_layer(*TAP))
    doomed = [shape for shape in shapes.each() if not shape.bbox().inside(inner)]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)


def add_outside_unit(layout, top):
    # Add a lone emitter in its well to the right of the ring
    right = top.bbox().right
    for layer, grow in ((DIFF, 0), (PSDM, 130), (NWELL, 900), (PNP_MARK, 1500)):
        box = db.Box(right + 3000, 0, right + 6400, 3400).enlarged(grow, grow)
        top.shapes(layout.layer(*layer)).insert(box)


@pytest.mark.parametrize("name", ["pnp_array", "pnp_small"])
def test_clean_array_passes_the_layout_check(built, name):
    report = check(built[name].gds, name, "pnp_array")
    assert report.problems == []
    assert report.passed
    assert [len(row) for row in report.rows] == [3, 3, 3]
    assert report.found == ["p-tap ring closed, contacted and strapped, enclosing 9 pnp emitters",
                            "3 rows of 3 pnp emitters"]
    nets = [[device.terminals[0].net_name.split(",")[-1] for device in row] for row in report.rows]
    assert nets == [["e8", "e8", "e8"], ["e8", "e1", "e8"], ["e8", "e8", "e8"]]


def test_array_without_ring_fails(built, tmp_path):
    path = edited(built["pnp_array"].gds, tmp_path / "pnp_array.gds", "pnp_array", delete_outer_ring)
    report = check(path, "pnp_array", "pnp_array")
    assert not report.passed
    assert report.problems == ["no closed p-tap ring"]
    assert len(report.devices) == 9


def test_emitter_outside_ring_fails(built, tmp_path):
    path = edited(built["pnp_array"].gds, tmp_path / "pnp_array.gds", "pnp_array", add_outside_unit)
    report = check(path, "pnp_array", "pnp_array")
    assert not report.passed
    assert report.problems == ["p-tap ring encloses 9 of 10 pnp emitters"]


def test_pnp_emitters_do_not_count_for_a_pair(built):
    report = check(built["pnp_array"].gds, "pnp_array", "pair")
    assert report.problems == ["no MOS gates in the cell"]


def test_main_reports_the_array(built, tmp_path, capsys):
    shutil.copy(built["pnp_array"].gds, tmp_path / "pnp_array.gds")
    edited(built["pnp_array"].gds, tmp_path / "open_pnp.gds", "pnp_array", delete_outer_ring, name="open_pnp")
    assert main(["pnp_array=pnp_array", "open_pnp=pnp_array", "--gds", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "pass pnp_array (pnp_array): p-tap ring closed, contacted and strapped, enclosing 9 pnp emitters; "
        "3 rows of 3 pnp emitters",
        "FAIL open_pnp (pnp_array): no closed p-tap ring",
        "1 passed, 1 failed",
    ]
