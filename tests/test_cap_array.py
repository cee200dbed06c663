# MIM array sizing, netlist and Magic build

import re

import klayout.db as db
import pytest

from ottprim import magic
from ottprim.primitives import rings
from ottprim.primitives.cap_array import CAPM_CLEARANCE, CapArraySize, cap_array_cell, draw, geometry, top_nets
from ottprim.spice import render


def netlist(size: CapArraySize, name: str = "cap_array") -> str:
    # Render the twin with the size's own parameters
    return render("cap_array.spice.j2", name=name, w=size.w, l=size.l, units=size.units, rows=size.rows,
                  dummies=size.dummies)


@pytest.mark.parametrize("w, l, side", [(-10.0, 10.0, "width -10.0"), (10.0, -1.0, "length -1.0")])
def test_negative_size_is_refused_clearly(w, l, side):
    with pytest.raises(ValueError, match=f"{side} um is outside the cap_mim_m3_1 range of 2.0 to 30.0 um"):
        CapArraySize(w, l, 4)


@pytest.mark.parametrize("w, l", [(1.98, 10.0), (10.0, 1.98), (30.02, 10.0)])
def test_side_outside_the_kit_range_is_refused(w, l):
    with pytest.raises(ValueError, match="outside the cap_mim_m3_1 range"):
        CapArraySize(w, l, 4)
    CapArraySize(2.0, 30.0, 4)


def test_side_off_the_grid_is_refused():
    with pytest.raises(ValueError, match=r"width 10\.005 um is not on the 10 nm grid"):
        CapArraySize(10.005, 10.0, 4)


@pytest.mark.parametrize("count", [1, 0, -2])
def test_fewer_than_two_units_are_refused(count):
    with pytest.raises(ValueError, match=f"at least 2 active units, not {count}"):
        CapArraySize(10.0, 10.0, count, rows=1)


def test_three_rows_are_refused():
    with pytest.raises(ValueError, match="takes 1 or 2 rows.*not 3"):
        CapArraySize(10.0, 10.0, 9, rows=3)


def test_units_must_fill_equal_rows():
    with pytest.raises(ValueError, match="cannot split 3 active units into 2 equal rows"):
        CapArraySize(10.0, 10.0, 3, rows=2)


def test_netlist_has_top_plate_first_and_one_port_per_unit():
    text = netlist(CapArraySize(10.0, 10.0, 4))
    devices = re.findall(r"^XC(\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=10\.0 l=10\.0$", text, re.M)
    assert len(devices) == 4
    assert [(top, bottom) for _, top, bottom in devices] == [(f"t{index}", "b") for index in range(1, 5)]
    assert ".subckt cap_array t1 t2 t3 t4 b vss" in text.splitlines()
    assert text.rstrip().endswith(".ends cap_array")
    assert "Rendered by ottprim from templates/cap_array.spice.j2" in text
    assert " m=" not in text


def test_netlist_of_one_row_keeps_its_name():
    text = netlist(CapArraySize(3.5, 2.0, 3, rows=1), name="bypass")
    assert len(re.findall(r"^XC\d+ t\d b sky130_fd_pr__cap_mim_m3_1 w=3\.5 l=2\.0$", text, re.M)) == 3
    assert ".subckt bypass t1 t2 t3 b vss" in text.splitlines()


@pytest.mark.parametrize("count, rows", [(4, 2), (3, 1)])
def test_layout_has_dummy_ring_ports_and_labels(count, rows):
    size = CapArraySize(10.0, 10.0, count, rows)
    layout = cap_array_cell(size)
    devices = [line for line in layout.lines if line.startswith("ottprim_device ")]
    assert len(devices) == (size.columns + 2) * (rows + 2)
    assert all("sky130::sky130_fd_pr__cap_mim_m3_1" in line for line in devices)
    names = [line.split()[1] for line in devices]
    assert sum(name.startswith("c") for name in names) == count
    assert layout.ports == top_nets(size) + ["b", "vss"]
    labels = dict(re.findall(r"; label (\S+) c (\S+)$", "\n".join(layout.lines), re.M))
    assert labels == {**{net: "m5" for net in top_nets(size)}, "b": "m3", "vss": "m1"}


def test_every_strap_has_the_same_shape():
    size = CapArraySize(10.0, 10.0, 6)
    placed = draw(magic.Layout("straps"), size)
    heights = {box[3] - box[1] for box in placed["tops"]}
    widths = {box[2] - box[0] for box in placed["tops"]}
    assert len(placed["tops"]) == 6 and len(heights) == 1 and len(widths) == 1
    lower, upper = placed["tops"][:3], placed["tops"][3:]
    assert all(box[3] < placed["bottom"][1] for box in lower)
    assert all(box[1] > placed["bottom"][3] for box in upper)


@pytest.mark.parametrize("count, rows", [(2, 1), (4, 2)])
def test_magic_builds_clean_array(count, rows, tmp_path):
    # Runs Magic once, about 2 s; fails if Magic is missing
    size = CapArraySize(3.0, 2.5 if rows == 1 else 4.0, count, rows)
    name = f"caps_{count}_{rows}"
    print(f"drawing {name} with Magic into {tmp_path}")
    result = magic.run(cap_array_cell(size, name=name), tmp_path)
    assert result.drc_count == 0, result.drc_reasons
    assert result.gds.is_file() and result.gds.stat().st_size > 0

    # Find every plate where the array placed it
    print(f"reading the plates of {result.gds}")
    layout = db.Layout()
    layout.read(str(result.gds))
    plates = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(89, 44))).merged()
    found = sorted(tuple(round(value * layout.dbu / 0.005) for value in (box.left, box.bottom, box.right, box.top))
                   for box in (polygon.bbox() for polygon in plates.each()))
    g = geometry(size)
    placed = draw(magic.Layout("scratch"), size)
    expected = sorted((x - g["half_w"], y - g["half_l"], x + g["half_w"], y + g["half_l"]) for x, y in placed["plates"])
    assert found == expected


@pytest.mark.parametrize("count, rows", [(2, 1), (4, 2)])
def test_array_without_dummies_holds_only_its_units(count, rows, tmp_path):
    # Runs Magic once, about 2 s; fails if Magic is missing
    size = CapArraySize(19.2, 19.2, count, rows, dummies=False)
    layout = cap_array_cell(size, name=f"bare_{count}_{rows}")
    devices = [line for line in layout.lines if line.startswith("ottprim_device ")]
    assert len(devices) == count
    assert layout.ports == top_nets(size) + ["b", "vss"]
    print(f"drawing bare_{count}_{rows} with Magic into {tmp_path}")
    result = magic.run(layout, tmp_path)
    assert result.drc_count == 0, result.drc_reasons

    # Compare the area with the same units in a dummy ring
    ringed = draw(magic.Layout("ringed"), CapArraySize(19.2, 19.2, count, rows))["outline"]
    bare = draw(magic.Layout("bare"), size)["outline"]
    ratio = (bare[2] * bare[3]) / (ringed[2] * ringed[3])
    print(f"bare array {ratio:.2f} of the ringed one's area")
    assert ratio < 0.5


def test_netlist_without_dummies_says_so():
    text = netlist(CapArraySize(19.2, 19.2, 4, dummies=False))
    assert "The array has no dummy units" in text
    assert len(re.findall(r"^XC\d+ ", text, re.M)) == 4


def test_dummies_must_be_true_or_false():
    with pytest.raises(ValueError, match="dummies is True or False"):
        CapArraySize(19.2, 19.2, 4, dummies="no")


# GDS layers of the metal stack and the MIM plate
LAYERS = {"m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44)}


def test_bottom_pin_stays_on_the_left_edge_below_the_lower_row():
    size = CapArraySize(27.2, 27.2, 4)
    placed = draw(magic.Layout("pin"), size)
    g = geometry(size)
    x0, y0, x1, y1 = placed["bottom"]
    assert x0 == rings.TAP_WIDTH + 120
    plates_y = sorted({y for _, y in placed["plates"]})
    assert plates_y[0] + g["half_l"] + CAPM_CLEARANCE <= y0
    assert y1 + CAPM_CLEARANCE <= plates_y[1] - g["half_l"]


@pytest.fixture(scope="module")
def connected(tmp_path_factory):
    # Runs Magic once, about 2 s, then joins the metals with KLayout
    size = CapArraySize(4.0, 4.0, 4)
    build = tmp_path_factory.mktemp("nets")
    print(f"drawing caps_nets with Magic into {build}")
    result = magic.run(cap_array_cell(size, name="caps_nets"), build)
    assert result.drc_count == 0, result.drc_reasons
    layout = db.Layout()
    layout.read(str(result.gds))
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    regions = {name: netlist.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

    # Split via3 into the plates' own contacts and the bottom contacts beside them
    on_plate = regions["via3"] & regions["capm"]
    off_plate = regions["via3"] - regions["capm"]
    netlist.register(on_plate, "via3_plate")
    netlist.register(off_plate, "via3_bottom")
    for region in [*regions.values(), on_plate, off_plate]:
        netlist.connect(region)
    stack = ["m1", "via1", "m2", "via2", "m3"]
    for low, high in zip(stack, stack[1:]):
        netlist.connect(regions[low], regions[high])
    for via, low in ((off_plate, regions["m3"]), (on_plate, regions["capm"])):
        netlist.connect(via, low)
        netlist.connect(via, regions["m4"])
    netlist.connect(regions["m4"], regions["via4"])
    netlist.connect(regions["via4"], regions["m5"])
    print("joining the metals of caps_nets")
    netlist.extract_netlist()

    # Keep the layout alive as long as the netlist that reads it
    def net(layer: str, x: int, y: int, source=layout):
        found = netlist.probe_net(regions[layer], db.DPoint(x * 0.005, y * 0.005))
        assert found is not None, f"nothing on {layer} at ({x}, {y})"
        return found.cluster_id

    return size, draw(magic.Layout("scratch"), size), net


def plates(size: CapArraySize, placed: dict) -> dict:
    # Sort plate centres into active units and dummies
    columns, rows = size.columns + 2, size.rows + 2
    found = {"active": [], "dummy": []}
    for index, centre in enumerate(placed["plates"]):
        row, column = divmod(index, columns)
        dummy = row in (0, rows - 1) or column in (0, columns - 1)
        found["dummy" if dummy else "active"].append(centre)
    return found


def test_bottom_sheet_holds_only_active_plates(connected):
    size, placed, net = connected
    x0, y0, x1, y1 = placed["bottom"]
    bottom = net("m3", (x0 + x1) // 2, (y0 + y1) // 2)
    units = plates(size, placed)
    assert len(units["active"]) == size.units
    assert all(net("m3", x, y) == bottom for x, y in units["active"])
    assert not any(net("m3", x, y) == bottom for x, y in units["dummy"])


def test_dummy_plates_sit_on_the_ring(connected):
    size, placed, net = connected
    ring = net("m1", rings.M1_INSET + rings.M1_WIDTH // 2, placed["outline"][3] // 2)
    units = plates(size, placed)
    assert all(net("capm", x, y) == ring and net("m3", x, y) == ring for x, y in units["dummy"])
    assert not any(net("capm", x, y) == ring or net("m3", x, y) == ring for x, y in units["active"])
