# Resistor array sizing, netlist and Magic build

import re

import pytest

from ottprim import magic
from ottprim.primitives.res_array import ResArraySize, inner_nets, res_array_cell
from ottprim.spice import render


def netlist(size: ResArraySize, name: str = "res_array") -> str:
    # Render the twin with the size's own parameters
    return render("res_array.spice.j2", name=name, w=size.w, l=size.l, units=size.units, connection=size.connection)


def test_negative_length_is_refused_clearly():
    with pytest.raises(ValueError, match=r"length -1\.0 um is below the res_high_po minimum of 0\.51 um"):
        ResArraySize(1.41, -1.0, 8)


def test_length_off_the_grid_is_refused():
    with pytest.raises(ValueError, match=r"length 5\.005 um is not on the 10 nm grid"):
        ResArraySize(1.41, 5.005, 8)


@pytest.mark.parametrize("width", [1.0, 1.4, 0.0])
def test_width_without_a_model_is_refused(width):
    with pytest.raises(ValueError, match=f"width {width} um has no res_high_po model in the kit"):
        ResArraySize(width, 5.0, 8)


@pytest.mark.parametrize("count", [1, 0, -2])
def test_fewer_than_two_units_are_refused(count):
    with pytest.raises(ValueError, match=f"at least 2 active units, not {count}"):
        ResArraySize(1.41, 5.0, count)


def test_unknown_connection_is_refused():
    with pytest.raises(ValueError, match="connection 'ladder' is neither 'series' nor 'parallel'"):
        ResArraySize(1.41, 5.0, 4, "ladder")


@pytest.mark.parametrize("width, model", [(0.35, "0p35"), (1.41, "1p41"), (5.73, "5p73")])
def test_model_follows_the_width(width, model):
    size = ResArraySize(width, 5.0, 2)
    assert size.model == f"sky130_fd_pr__res_high_po_{model}"
    assert f" vss sky130_fd_pr__res_high_po_{model} l=5.0" in netlist(size)


def test_series_netlist_is_one_chain():
    text = netlist(ResArraySize(1.41, 5.0, 8, "series"))
    devices = re.findall(r"^XR(\d+) (\S+) (\S+) vss sky130_fd_pr__res_high_po_1p41 l=5\.0$", text, re.M)
    assert len(devices) == 8
    nodes = ["a", "n1", "n2", "n3", "n4", "n5", "n6", "n7", "b"]
    assert [(left, right) for _, left, right in devices] == list(zip(nodes, nodes[1:]))
    assert ".subckt res_array a b vss" in text.splitlines()
    assert text.rstrip().endswith(".ends res_array")
    assert "Rendered by ottprim from templates/res_array.spice.j2" in text


def test_parallel_netlist_joins_every_unit():
    text = netlist(ResArraySize(2.85, 3.0, 4, "parallel"), name="load")
    devices = re.findall(r"^XR\d+ a b vss sky130_fd_pr__res_high_po_2p85 l=3\.0$", text, re.M)
    assert len(devices) == 4
    assert ".subckt load a b vss" in text.splitlines()


def test_inner_nets_are_series_junctions():
    assert inner_nets(ResArraySize(1.41, 5.0, 4, "series")) == ["n1", "n2", "n3"]
    assert inner_nets(ResArraySize(1.41, 5.0, 4, "parallel")) == []


@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_layout_has_dummies_ports_and_labels(connection):
    size = ResArraySize(1.41, 5.0, 4, connection)
    layout = res_array_cell(size)
    devices = [line for line in layout.lines if line.startswith("ottprim_device ")]
    assert len(devices) == size.units + 2
    assert all("sky130::sky130_fd_pr__res_high_po_1p41" in line for line in devices)
    assert layout.ports == ["a", "b", "vss"]
    labels = re.findall(r"; label (\S+) c m1$", "\n".join(layout.lines), re.M)
    assert sorted(labels) == sorted(["a", "b", "vss"] + inner_nets(size))


@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_magic_builds_clean_array_of_two(connection, tmp_path):
    # Runs Magic once, about 2 s; fails if Magic is missing
    layout = res_array_cell(ResArraySize(1.41, 5.0, 2, connection), name=f"res_{connection}")
    print(f"drawing res_{connection} with Magic into {tmp_path}")
    result = magic.run(layout, tmp_path)
    assert result.drc_count == 0, result.drc_reasons
    assert result.gds.is_file() and result.gds.stat().st_size > 0
    width, height = result.bbox[2] - result.bbox[0], result.bbox[3] - result.bbox[1]
    assert width > 0 and height > 0
