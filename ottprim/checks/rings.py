# Guard ring check

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

# sky130 GDS layers
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)


class CheckError(RuntimeError):
    """A layout that can't be read or judged."""


@dataclass
class Ring:
    kind: str
    outline: object
    hole: object
    sides_contacted: int
    strapped: bool
    label: str | None


@dataclass
class CellReport:
    cell: str
    rings: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.rings) and not self.problems


def load(path: Path, cell: str):
    """Read a GDS and return its layout and the named top cell; anything else is an error."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{cell}: no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{cell}: {path} is not a readable GDS ({str(error).splitlines()[0]})") from error
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{cell}: {path} holds no cell named {cell}")
    return layout, top


def region(layout, top, layer):
    # Merge one layer of the flattened cell
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, layer):
    # Collect the texts of one label layer
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.trans.disp))
        iterator.next()
    return found


def sides(hole_box, contacts) -> int:
    # Count the sides of the hole that have contacts beside them
    left = right = below = above = False
    for box in (polygon.bbox() for polygon in contacts.each()):
        left |= box.right <= hole_box.left and box.top > hole_box.bottom and box.bottom < hole_box.top
        right |= box.left >= hole_box.right and box.top > hole_box.bottom and box.bottom < hole_box.top
        below |= box.top <= hole_box.bottom and box.right > hole_box.left and box.left < hole_box.right
        above |= box.bottom >= hole_box.top and box.right > hole_box.left and box.left < hole_box.right
    return left + right + below + above


def find_rings(layout, top) -> list:
    """Every closed tap ring in the cell, with its contacts, strap and label."""
    import klayout.db as db
    tap = region(layout, top, TAP)
    metal = region(layout, top, MET1)
    licon, mcon = region(layout, top, LICON), region(layout, top, MCON)
    texts = labels(layout, top, MET1_LABEL) + labels(layout, top, MET1_PIN)
    found = []
    for kind, implant in (("p", PSDM), ("n", NSDM)):
        for polygon in (tap & region(layout, top, implant)).each():
            if polygon.holes() != 1:
                continue
            band = db.Region(polygon)
            hole = db.Polygon(list(polygon.each_point_hole(0)))
            outline = db.Region(db.Polygon(list(polygon.each_point_hull())))
            strap = [piece for piece in metal.each() if piece.holes() >= 1 and not (db.Region(piece) & band).is_empty()]
            name = next((text for text, point in texts
                         if strap and db.Region(strap[0]).interacting(db.Region(db.Box(point, point).enlarged(1))).count()), None)
            contacted = min(sides(hole.bbox(), licon & band), sides(hole.bbox(), mcon & band))
            found.append(Ring(kind, outline, db.Region(hole), contacted, bool(strap), name))
    return found


def check(path: Path, cell: str, label: str | None = "vss", kind: str = "p") -> CellReport:
    """Judge one cell: a closed ring of the kind asked, contacted on four sides, strapped and labelled."""
    layout, top = load(path, cell)
    report = CellReport(cell, [ring for ring in find_rings(layout, top) if ring.kind == kind])
    if not report.rings:
        report.problems.append(f"no closed {kind}-tap ring")
    for ring in report.rings:
        if ring.sides_contacted < 4:
            report.problems.append(f"{kind}-tap ring contacted on {ring.sides_contacted} of 4 sides")
        if not ring.strapped:
            report.problems.append(f"{kind}-tap ring has no closed metal 1 strap")
        if label and ring.label != label:
            report.problems.append(f"{kind}-tap ring strap is labelled {ring.label!r}, not {label!r}")
    return report


def run_cells(entries: list, judge) -> int:
    """Judge each CELL=KIND entry, print a line for each and a closing count; 1 when any fails.

    `judge(cell, kind)` returns whether the cell passed and the line that says why.
    """
    failed = 0
    for entry in entries:
        cell, _, kind = entry.partition("=")
        try:
            passed, line = judge(cell, kind)
        except CheckError as error:
            print(f"FAIL {error}", flush=True)
            failed += 1
            continue
        print(("pass " if passed else "FAIL ") + line, flush=True)
        failed += not passed
    print(f"{len(entries) - failed} passed, {failed} failed", flush=True)
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check that a lone ring cell is a closed, contacted, strapped and labelled tap ring.")
    parser.add_argument("cells", nargs="+", help="CELL or CELL=KIND, KIND p (default, labelled vss) or n (labelled vdd)")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files")
    args = parser.parse_args(argv)

    def judge(cell, kind):
        kind = kind or "p"
        report = check(Path(args.gds) / f"{cell}.gds", cell, label="vdd" if kind == "n" else "vss", kind=kind)
        details = "; ".join(report.problems) or f"{len(report.rings)} closed ring, contacted on 4 sides, strapped, labelled"
        return report.passed, f"{cell}: {details}"

    return run_cells(args.cells, judge)


if __name__ == "__main__":
    sys.exit(main())
