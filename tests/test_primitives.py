# Pair sizing, placement, netlist and Magic build

import re

import pytest

from ottprim import library, magic
from ottprim.primitives import junctions
from ottprim.primitives.nfet_pair import PairSize, nfet_pair_cell, pattern
from ottprim.spice import RenderError, render


def test_negative_width_is_refused_clearly():
    with pytest.raises(ValueError, match=r"finger width -1\.0 um is below 2 um"):
        PairSize(-1.0, 0.3, 2)


def test_narrow_width_is_refused():
    with pytest.raises(ValueError, match=r"finger width 1\.9 um is below 2 um"):
        PairSize(1.9, 0.3, 2)


def test_short_length_is_refused():
    with pytest.raises(ValueError, match=r"length 0\.24 um is below 0\.25 um"):
        PairSize(2.0, 0.24, 2)
    PairSize(2.0, 0.25, 2)


@pytest.mark.parametrize("count", [3, 0], ids=["odd", "zero"])
def test_unit_count_must_be_even_and_positive(count):
    with pytest.raises(ValueError, match=f"even number of units per device, not {count}"):
        PairSize(2.0, 0.3, count)


def test_reference_pair_gate_area():
    assert library.PAIR.gate_area_um2 == pytest.approx(72.0)


def test_pattern_of_four_is_abba_over_baab():
    assert pattern(4) == [list("ABBA"), list("BAAB")]


@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_pattern_is_common_centroid(count):
    rows = pattern(count)
    assert [len(row) for row in rows] == [count, count]
    places = {"A": [], "B": []}
    for row_index, row in enumerate(rows):
        for column, name in enumerate(row):
            places[name].append((column, row_index))

    # Same count and same centroid in both directions
    assert len(places["A"]) == len(places["B"]) == count
    for axis in (0, 1):
        mean_a = sum(place[axis] for place in places["A"]) / count
        mean_b = sum(place[axis] for place in places["B"]) / count
        assert mean_a == mean_b


def test_netlist_has_one_line_per_unit():
    text = render("nfet_pair.spice.j2", name="pair", w=2.0, l=0.25, units=3, junctions=junctions.unit(2.0, 0.25, 2))
    devices_a = re.findall(r"^XA\d+ da ga s vss sky130_fd_pr__nfet_01v8 (.*)$", text, re.M)
    devices_b = re.findall(r"^XB\d+ db gb s vss sky130_fd_pr__nfet_01v8 (.*)$", text, re.M)
    assert len(devices_a) == len(devices_b) == 3
    assert set(devices_a + devices_b) == {"w=4.0 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16"}
    assert ".subckt pair ga gb da db s vss" in text.splitlines()
    assert text.rstrip().endswith(".ends pair")


def test_netlist_width_is_twice_the_finger():
    text = render("nfet_pair.spice.j2", name="pair", w=6.0, l=0.3, units=2, junctions=junctions.unit(6.0, 0.3, 2))
    widths = re.findall(r"\bw=(\S+)", text)
    assert widths and all(float(width) == 12.0 for width in widths)


@pytest.mark.parametrize("missing", ["name", "w", "l", "units", "junctions"])
def test_missing_parameter_is_refused(missing):
    params = dict(name="pair", w=2.0, l=0.25, units=3, junctions=junctions.unit(2.0, 0.25, 2))
    del params[missing]
    with pytest.raises(RenderError, match=f"'{missing}' is undefined"):
        render("nfet_pair.spice.j2", **params)


def test_unknown_template_is_refused():
    with pytest.raises(RenderError, match="no template nfet_quad.spice.j2"):
        render("nfet_quad.spice.j2", name="quad")


def test_magic_builds_clean_rings_and_pair(tmp_path):
    # Runs Magic three times, about 3 s; fails if Magic is missing
    cells = [library.CELLS["ptap_ring"].layout(), library.CELLS["nwell_ring"].layout(), nfet_pair_cell(PairSize(2.0, 0.3, 2))]
    for cell in cells:
        result = magic.run(cell, tmp_path)
        assert result.drc_count == 0, result.drc_reasons
        assert result.gds == (tmp_path / "gds" / f"{cell.cell}.gds").resolve()
        assert result.gds.is_file() and result.gds.stat().st_size > 0
        width, height = result.bbox[2] - result.bbox[0], result.bbox[3] - result.bbox[1]
        assert width > 0 and height > 0


def test_magic_builds_into_folder_with_space(tmp_path):
    result = magic.run(library.CELLS["ptap_ring"].layout(), tmp_path / "build folder")
    assert result.drc_count == 0
    assert result.gds.is_file()


def test_nwell_ring_passes_the_ring_check_as_an_n_ring_only(tmp_path):
    from ottprim.checks import rings
    result = magic.run(library.CELLS["nwell_ring"].layout(), tmp_path)
    assert rings.check(result.gds, "nwell_ring", label="vdd", kind="n").passed
    assert not rings.check(result.gds, "nwell_ring", label="vss", kind="p").passed
