# Floorplan image of a block

import argparse
import sys
from pathlib import Path


class ImageError(RuntimeError):
    """A layout that can't be read or drawn."""


def draw(gds: Path, cell: str, image: Path, width: int = 1400, depth: int = 1):
    """Draw a cell from its GDS, its children down to the given depth as boxes with their names."""
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        raise ImageError("the klayout module is not installed") from error
    gds = Path(gds)
    if not gds.is_file():
        raise ImageError(f"no layout at {gds}")

    # Read the layout and find the cell
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ImageError(f"{gds} is not a readable GDS ({str(error).splitlines()[0]})") from error
    top = layout.cell(cell)
    if top is None:
        raise ImageError(f"{gds} holds no cell {cell}")

    # Draw it at the block's aspect ratio
    box = top.dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.select_cell(top.cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.max_hier_levels = depth
    view.min_hier_levels = 0
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), width, height)
    return box


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draw a block's floorplan from its GDS as a PNG.")
    parser.add_argument("--gds", default="build/gds/quadrupler.gds")
    parser.add_argument("--cell", default="quadrupler")
    parser.add_argument("--image", default="doc/quadrupler_floorplan.png")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    parser.add_argument("--depth", type=int, default=2, help="levels of the hierarchy drawn in full; deeper cells are named boxes")
    args = parser.parse_args(argv)
    try:
        box = draw(Path(args.gds), args.cell, Path(args.image), args.width, args.depth)
    except ImageError as error:
        print(f"FAIL floorplan: {error}", flush=True)
        return 1
    print(f"floorplan {args.cell}: {box.width():.2f} x {box.height():.2f} um, drawn to {args.image}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
