# Floorplan image from a GDS

import pytest

from ottprim.blocks.floorplan_image import ImageError, draw, main


@pytest.fixture
def gds(tmp_path):
    # Write a block of two child boxes on metal 1
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("child")
    child.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 5000))
    top = layout.create_cell("block")
    for x in (0, 20000):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(x, 0))))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


def test_block_is_drawn_at_its_aspect_ratio(gds, tmp_path):
    image = tmp_path / "block.png"
    box = draw(gds, "block", image, width=600)
    print(f"drew {box.width()} x {box.height()} um", flush=True)
    assert (box.width(), box.height()) == pytest.approx((30.0, 5.0))
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_cell_fails(gds, tmp_path):
    with pytest.raises(ImageError, match="holds no cell nocell"):
        draw(gds, "nocell", tmp_path / "x.png")


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    with pytest.raises(ImageError, match="no layout"):
        draw(tmp_path / "none.gds", "block", tmp_path / "x.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert main(["--gds", str(garbled), "--cell", "block", "--image", str(tmp_path / "x.png")]) == 1
    assert "FAIL floorplan" in capsys.readouterr().out
