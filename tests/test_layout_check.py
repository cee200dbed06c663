# Layout check on Magic-built cells and planted faults

import random
import shutil

import klayout.db as db
import pytest
from layout_edits import edited

from ottprim import magic
from ottprim.checks.layout import POLY_RES, Device, check, group_rows, main
from ottprim.checks.rings import DIFF, LICON, MCON, POLY, TAP, CheckError, region
from ottprim.primitives import rings
from ottprim.primitives.nfet_pair import PairSize, PfetPairSize, nfet_pair_cell

# Own resistor rows in 5 nm units: 0.35 um by 2 um res_high_po units on a 2 um pitch
RES_PITCH, RES_ROW_PITCH = 400, 1600
RES_HALF_WIDTH, RES_HALF_HEIGHT = 127, 656
RES_PAD_Y, RES_PAD_HALF = 400, 25
RES_CLEARANCE = rings.TAP_WIDTH + 300


def resistor_rows(columns: int = 4, rows: int = 2) -> magic.Layout:
    """Rows of res_high_po units in a p-tap ring, the end units tied to the ring as dummies."""
    layout = magic.Layout("res_rows")
    x_ring = 2 * RES_CLEARANCE + (columns - 1) * RES_PITCH + 2 * RES_HALF_WIDTH
    y_ring = 2 * RES_CLEARANCE + (rows - 1) * RES_ROW_PITCH + 2 * RES_HALF_HEIGHT
    for row in range(rows):
        cy = RES_CLEARANCE + RES_HALF_HEIGHT + row * RES_ROW_PITCH
        for column in range(columns):
            cx = RES_CLEARANCE + RES_HALF_WIDTH + column * RES_PITCH
            layout.device(f"r{row}_{column}", "res_high_po_0p35", cx, cy, w=0.35, l=2.0, nx=1, guard=0)

            # Tie both ends of an end unit to the ring's metal 1
            if column in (0, columns - 1):
                if column == 0:
                    x0, x1 = rings.M1_INSET, cx + RES_PAD_HALF
                else:
                    x0, x1 = cx - RES_PAD_HALF, x_ring - rings.M1_INSET
                for dy in (-RES_PAD_Y, RES_PAD_Y):
                    layout.paint("m1", x0, cy + dy - 20, x1, cy + dy + 20)
    rings.tap_ring(layout, 0, 0, x_ring, y_ring)
    layout.label("vss", "m1", rings.M1_INSET, rings.M1_INSET, rings.M1_INSET + rings.M1_WIDTH, y_ring // 2)
    return layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Draw a small pair and the resistor rows once with Magic, about 3 s
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the layout check tests need it")
    folder = tmp_path_factory.mktemp("build")
    print("drawing nfet_pair, pfet_pair and res_rows with Magic", flush=True)
    pair = magic.run(nfet_pair_cell(PairSize(2.0, 0.3, 2)), folder)
    pfet = magic.run(nfet_pair_cell(PfetPairSize(2.0, 0.5, 2), "pfet_pair"), folder)
    resistors = magic.run(resistor_rows(), folder)
    assert resistors.drc_count == 0, resistors.drc_reasons
    assert pfet.drc_count == 0, pfet.drc_reasons
    return {"pair": pair.gds, "pfet_pair": pfet.gds, "res_array": resistors.gds}


def outermost(layout, top, outline, end, reach=0):
    # Find the lowest row's end unit, grown up and down by reach in nm
    pieces = [polygon.bbox() for polygon in region(layout, top, outline).each()]
    lowest = min(box.center().y for box in pieces)
    row = sorted((box for box in pieces if box.center().y == lowest), key=lambda box: box.center().x)
    box = row[0] if end == "left" else row[-1]
    return box.enlarged(0, reach)


def delete_shapes(layout, top, box, layers, keep=lambda shape: False):
    # Delete the shapes of some layers that overlap a box
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.shapes(index)
        doomed = [shape for shape in shapes.each_overlapping(box) if not keep(shape)]
        for shape in doomed:
            shapes.erase(shape)


# Dummy unit outlines: a pair's diffusion grown by 0.5 um over its gate pads, a resistor's poly
PAD_REACH = 500
UNITS = {"pair": (DIFF, PAD_REACH), "res_array": (POLY, 0)}
UNIT_LAYERS = {"pair": (DIFF, POLY, LICON, MCON), "res_array": (POLY, POLY_RES, LICON, MCON)}
CELLS = {"pair": "nfet_pair", "res_array": "res_rows"}


def delete_dummy(kind, end):
    # Remove one end unit of the lowest row
    def edit(layout, top):
        outline, reach = UNITS[kind]
        delete_shapes(layout, top, outermost(layout, top, outline, end, reach), UNIT_LAYERS[kind])
    return edit


def cut_dummy_gate(end):
    # Remove the contacts on the gate poly of one end unit of the lowest row
    def edit(layout, top):
        poly = region(layout, top, POLY)
        box = outermost(layout, top, DIFF, end, PAD_REACH)
        delete_shapes(layout, top, box, (LICON,), keep=lambda shape: (db.Region(shape.polygon) & poly).is_empty())
    return edit


def cut_resistor_end(layout, top):
    # Remove the upper contacts of the left dummy of the lowest row
    box = outermost(layout, top, POLY, "left")
    upper = db.Box(box.left, box.center().y, box.right, box.top)
    delete_shapes(layout, top, upper, (LICON,))


def delete_ring(layout, top):
    # Remove every tap shape of the ring
    top.shapes(layout.find_layer(*TAP)).clear()


def strip_ring_contacts(layout, top):
    # Remove the tap contacts, leaving the ring open to metal
    tap = region(layout, top, TAP)
    delete_shapes(layout, top, top.bbox(), (LICON,), keep=lambda shape: (db.Region(shape.polygon) & tap).is_empty())


def add_outside_gate(layout, top):
    # Add a lone transistor to the right of the ring
    right = top.bbox().right
    top.shapes(layout.layer(*DIFF)).insert(db.Box(right + 2000, 0, right + 3000, 500))
    top.shapes(layout.layer(*POLY)).insert(db.Box(right + 2425, -200, right + 2575, 700))


def test_clean_pair_passes(built):
    report = check(built["pair"], "nfet_pair", "pair")
    assert report.problems == []
    assert report.passed
    assert len(report.devices) == 12
    assert [len(row) for row in report.rows] == [6, 6]
    assert report.found[0] == "p-tap ring closed, contacted and strapped, enclosing 12 MOS gates"
    assert report.found[-1] == "dummies at both ends of each row"


def test_clean_pfet_pair_passes_in_its_n_tap_ring(built):
    report = check(built["pfet_pair"], "pfet_pair", "pfet_pair")
    assert report.problems == []
    assert report.found[0] == "n-tap ring closed, contacted and strapped, enclosing 12 MOS gates"
    assert report.found[-1] == "dummies at both ends of each row"


def test_each_pair_fails_in_the_other_kind_of_ring(built):
    # A p-channel pair has no p-tap ring and an n-channel pair no n-tap ring
    assert check(built["pfet_pair"], "pfet_pair", "pair").problems[0] == "no closed p-tap ring"
    assert check(built["pair"], "nfet_pair", "pfet_pair").problems[0] == "no closed n-tap ring"


def test_clean_pair_is_also_a_mirror(built):
    assert check(built["pair"], "nfet_pair", "mirror").passed


def test_clean_resistor_rows_pass(built):
    report = check(built["res_array"], "res_rows", "res_array")
    assert report.problems == []
    assert report.passed
    assert [len(row) for row in report.rows] == [4, 4]
    assert all(device.kind == "RES" for device in report.devices)


def test_pair_without_ring_fails(built, tmp_path):
    path = edited(built["pair"], tmp_path / "nfet_pair.gds", "nfet_pair", delete_ring)
    report = check(path, "nfet_pair", "pair")
    assert not report.passed
    assert report.problems == ["no closed p-tap ring", "dummies not judged without the ring's net"]


def test_resistor_rows_without_ring_fail(built, tmp_path):
    path = edited(built["res_array"], tmp_path / "res_rows.gds", "res_rows", delete_ring)
    report = check(path, "res_rows", "res_array")
    assert not report.passed
    assert "no closed p-tap ring" in report.problems


def test_ring_without_contacts_fails(built, tmp_path):
    path = edited(built["pair"], tmp_path / "nfet_pair.gds", "nfet_pair", strip_ring_contacts)
    report = check(path, "nfet_pair", "pair")
    assert not report.passed
    assert "p-tap ring contacted on 0 of 4 sides" in report.problems


def test_gate_outside_ring_fails(built, tmp_path):
    path = edited(built["pair"], tmp_path / "nfet_pair.gds", "nfet_pair", add_outside_gate)
    report = check(path, "nfet_pair", "pair")
    assert not report.passed
    assert report.problems[0] == "p-tap ring encloses 12 of 13 MOS gates"
    assert len(report.problems) == 2 and report.problems[1].startswith("row 1 single device: MOS gate at ")


@pytest.mark.parametrize("kind", ["pair", "res_array"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails_at_either_end(built, tmp_path, kind, end):
    # With one end's dummy gone, only the dummy at the other end is left in the row
    cell = CELLS[kind]
    path = edited(built[kind], tmp_path / f"{cell}.gds", cell, delete_dummy(kind, end))
    report = check(path, cell, kind)
    assert not report.passed
    assert len(report.problems) == 1
    assert report.problems[0].startswith(f"row 1 {end} end: ")
    assert report.problems[0].endswith("is not a dummy on the ring's net vss")
    assert [len(row) for row in report.rows] == [len(report.rows[1]) - 1, len(report.rows[1])]


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_gate_off_ring_fails(built, tmp_path, end):
    path = edited(built["pair"], tmp_path / "nfet_pair.gds", "nfet_pair", cut_dummy_gate(end))
    report = check(path, "nfet_pair", "pair")
    assert not report.passed
    assert len(report.problems) == 1
    problem = report.problems[0]
    assert problem.startswith(f"row 1 {end} end: MOS gate at ")
    assert "source on vss" in problem and "drain on vss" in problem
    assert "gate on vss" not in problem


def test_resistor_dummy_end_off_ring_fails(built, tmp_path):
    path = edited(built["res_array"], tmp_path / "res_rows.gds", "res_rows", cut_resistor_end)
    report = check(path, "res_rows", "res_array")
    assert not report.passed
    assert len(report.problems) == 1
    assert report.problems[0].startswith("row 1 left end: resistor at ")
    assert "(end A on vss, end B on $" in report.problems[0]


def test_resistors_do_not_count_for_a_pair(built):
    report = check(built["res_array"], "res_rows", "pair")
    assert not report.passed
    assert report.problems == ["no MOS gates in the cell"]


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="no layout at"):
        check(tmp_path / "absent.gds", "absent", "pair")


def test_garbled_file_is_an_error(tmp_path):
    path = tmp_path / "nfet_pair.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    with pytest.raises(CheckError, match="not a readable GDS"):
        check(path, "nfet_pair", "pair")


def test_truncated_file_is_an_error(built, tmp_path):
    data = built["pair"].read_bytes()
    path = tmp_path / "nfet_pair.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(CheckError, match="not a readable GDS"):
        check(path, "nfet_pair", "pair")


def test_missing_cell_is_an_error(built):
    with pytest.raises(CheckError, match="holds no cell named other"):
        check(built["pair"], "other", "pair")


def test_unknown_kind_is_an_error(built):
    with pytest.raises(CheckError, match="unknown kind 'quad'; known: mirror, pair, pfet_pair, pnp_array, res_array"):
        check(built["pair"], "nfet_pair", "quad")


def test_rows_group_by_centre_and_sort_by_x():
    def device(x, y):
        return Device("MOS", db.Box(x - 10, y - 50, x + 10, y + 50), [])

    devices = [device(300, 400), device(100, 0), device(200, 400), device(300, 10), device(0, -5)]
    rows = group_rows(devices)
    assert [[(item.box.center().x, item.box.center().y) for item in row] for row in rows] == [
        [(0, -5), (100, 0), (300, 10)], [(200, 400), (300, 400)]]


def test_main_reports_each_cell_and_the_count(built, tmp_path, capsys):
    shutil.copy(built["pair"], tmp_path / "nfet_pair.gds")
    shutil.copy(built["res_array"], tmp_path / "res_rows.gds")
    assert main(["nfet_pair=pair", "res_rows=res_array", "--gds", str(tmp_path)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output == [
        "pass nfet_pair (pair): p-tap ring closed, contacted and strapped, enclosing 12 MOS gates; "
        "2 rows of 6 MOS gates; dummies at both ends of each row",
        "pass res_rows (res_array): p-tap ring closed, contacted and strapped, enclosing 8 resistors; "
        "2 rows of 4 resistors; dummies at both ends of each row",
        "2 passed, 0 failed",
    ]


def test_main_fails_on_every_kind_of_bad_entry(built, tmp_path, capsys):
    shutil.copy(built["pair"], tmp_path / "nfet_pair.gds")
    shutil.copy(built["pair"], tmp_path / "other.gds")
    edited(built["pair"], tmp_path / "open_pair.gds", "nfet_pair", delete_ring, name="open_pair")
    (tmp_path / "garbled.gds").write_bytes(random.Random(11).randbytes(4096))
    entries = ["nfet_pair=pair", "nfet_pair=quad", "nfet_pair", "absent=pair", "garbled=pair", "other=pair", "open_pair=pair"]
    assert main(entries + ["--gds", str(tmp_path)]) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[0].startswith("pass nfet_pair (pair): ")
    assert output[1] == "FAIL nfet_pair: unknown kind 'quad'; known: mirror, pair, pfet_pair, pnp_array, res_array"
    assert output[2] == "FAIL nfet_pair: no kind given; write nfet_pair=KIND, KIND one of mirror, pair, pfet_pair, pnp_array, res_array"
    assert output[3].startswith("FAIL absent: no layout at ")
    assert output[4].startswith("FAIL garbled: ") and "not a readable GDS" in output[4]
    assert output[5].startswith("FAIL other: ") and output[5].endswith("holds no cell named other")
    assert output[6] == "FAIL open_pair (pair): no closed p-tap ring; dummies not judged without the ring's net"
    assert output[-1] == "1 passed, 6 failed"
