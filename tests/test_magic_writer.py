# Magic Tcl writer and log reader

import pytest

from ottprim import kit
from ottprim.kit import KitError
from ottprim.magic import Layout, LayoutError, read_log


@pytest.fixture
def layout():
    return Layout("probe")


def good_log(count=0, reasons=(), box="0 0 1200 800"):
    # Magic output as the epilogue prints it
    lines = ["Magic 8.3 revision", "Loading probe"]
    lines.append(f"OTTPRIM DRC {count}")
    lines += [f"OTTPRIM WHY {why} {boxes}" for why, boxes in reasons]
    lines += [f"OTTPRIM BBOX {box}", "OTTPRIM DONE"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "probe.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03")
    return path


def test_script_holds_snap_paint_and_ports(layout, tmp_path):
    layout.paint("m1", 0, 0, 100, 58)
    layout.label("vss", "m1", 0, 0, 58, 200)
    script = layout.script(tmp_path / "probe.gds")
    lines = script.splitlines()
    assert lines[0] == "snap internal"
    assert "load probe -force" in lines
    assert "box 0 0 100 58; paint m1" in lines
    assert "box 0 0 58 200; paint m1" in lines
    assert "box 0 0 58 200; label vss c m1" in lines
    assert "port vss make 1" in lines
    assert f"gds write {{{tmp_path / 'probe.gds'}}}" in lines
    assert layout.ports == ["vss"]


def test_second_port_gets_next_index(layout, tmp_path):
    layout.label("vss", "m1", 0, 0, 58, 200)
    layout.label("out", "m2", 0, 300, 60, 400)
    assert "port out make 2" in layout.script(tmp_path / "probe.gds").splitlines()


def test_device_line_names_the_generator(layout, tmp_path):
    layout.device("a0", "nfet_01v8", 100, 200, w=2.0, l=0.15, nf=2)
    line = "ottprim_device a0 sky130::sky130_fd_pr__nfet_01v8 100 200 {w 2.0 l 0.15 nf 2}"
    assert line in layout.script(tmp_path / "probe.gds").splitlines()


@pytest.mark.parametrize("box", [(100, 0, 0, 58), (0, 58, 100, 0), (0, 0, 0, 58), (0, 0, 100, 0)],
                         ids=["negative_x", "negative_y", "empty_x", "empty_y"])
def test_negative_or_empty_box_is_refused(layout, box):
    with pytest.raises(LayoutError, match="empty m1 box"):
        layout.paint("m1", *box)
    assert layout.lines == []


@pytest.mark.parametrize("box", [(0, 0, 100.5, 58), (0, 0, 100.0, 58), (0, "0", 100, 58)])
def test_non_integer_coordinate_is_refused(layout, box):
    with pytest.raises(LayoutError, match="not a whole number of 5 nm units"):
        layout.paint("m1", *box)


def test_unknown_layer_is_refused(layout):
    with pytest.raises(LayoutError, match="layer 'metal1'"):
        layout.paint("metal1", 0, 0, 100, 58)


def test_unknown_device_kind_is_refused(layout):
    with pytest.raises(LayoutError, match="device 'pfet_01v8' has no generator"):
        layout.device("a0", "pfet_01v8", 0, 0, w=1.0, l=0.15)


@pytest.mark.parametrize("name", ["probe cell", "", "2probe", "probe-cell"])
def test_cell_name_must_be_an_identifier(name):
    with pytest.raises(LayoutError, match="not a plain identifier"):
        Layout(name)


def test_unknown_kit_is_refused_by_name():
    with pytest.raises(KitError) as caught:
        Layout("probe", kit="nokit")
    message = str(caught.value)
    assert "unknown process kit 'nokit'" in message
    assert "sky130" in message


def test_unset_kit_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Layout("probe")


def test_absent_kit_folder_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is not installed at"):
        Layout("probe")


def test_read_log_returns_count_reasons_and_box(gds):
    text = good_log(count=3, reasons=[("Metal1 spacing < 0.14um (met1.2)", 3)], box="-10 0 1200 800")
    result = read_log("probe", text, 0, gds)
    assert result.cell == "probe"
    assert result.gds == gds
    assert result.drc_count == 3
    assert result.drc_reasons == [("Metal1 spacing < 0.14um (met1.2)", "3")]
    assert result.bbox == (-10, 0, 1200, 800)


def test_read_log_of_clean_cell(gds):
    result = read_log("probe", good_log(), 0, gds)
    assert (result.drc_count, result.drc_reasons, result.bbox) == (0, [], (0, 0, 1200, 800))


def test_read_log_without_done_fails(gds):
    text = good_log().replace("OTTPRIM DONE\n", "Error: no such layer\n")
    with pytest.raises(LayoutError, match="did not finish cell probe"):
        read_log("probe", text, 0, gds)


def test_read_log_with_nonzero_exit_fails(gds):
    with pytest.raises(LayoutError, match=r"exit 1"):
        read_log("probe", good_log(), 1, gds)


def test_read_log_without_drc_or_box_fails(gds):
    for missing in ("OTTPRIM DRC 0\n", "OTTPRIM BBOX 0 0 1200 800\n"):
        with pytest.raises(LayoutError, match="did not finish cell probe"):
            read_log("probe", good_log().replace(missing, ""), 0, gds)


def test_read_log_without_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="wrote no GDS for cell probe"):
        read_log("probe", good_log(), 0, tmp_path / "probe.gds")


def test_read_log_with_empty_gds_fails(tmp_path):
    empty = tmp_path / "probe.gds"
    empty.write_bytes(b"")
    with pytest.raises(LayoutError, match="wrote no GDS for cell probe"):
        read_log("probe", good_log(), 0, empty)


def test_units_convert_on_grid_values():
    assert kit.units(0.3) == 60
    assert kit.units(0.005) == 1
    assert kit.units(-0.15) == -30


@pytest.mark.parametrize("value", [0.0033, 0.301, 0.0025])
def test_units_refuse_off_grid_values(value):
    with pytest.raises(ValueError, match="not on the 5 nm grid"):
        kit.units(value)
