# Guard ring and dummy check

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .rings import DIFF, LI, LICON, MCON, MET1, MET1_LABEL, NWELL, POLY, PSDM, TAP, CheckError, Ring, find_rings, load, region

# More sky130 GDS layers
POLY_RES = (66, 13)
PNP_MARK = (82, 44)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABELS = {LI: (67, 5), MET1: MET1_LABEL, MET2: (69, 5), MET3: (70, 5)}

# Devices counted per kind
KINDS = {"pair": "MOS", "pfet_pair": "MOS", "mirror": "MOS", "res_array": "RES", "pnp_array": "PNP"}

# Kind of tap ring around each kind of cell; a p-channel pair sits in an n-well with an n-tap ring
RING_KINDS = {"pfet_pair": "n"}
NOUNS = {"MOS": ("MOS gate", "MOS gates"), "RES": ("resistor", "resistors"), "PNP": ("pnp emitter", "pnp emitters")}
TERMINALS = {"MOS": {"G": "gate", "S": "source", "D": "drain"}, "RES": {"A": "end A", "B": "end B"}, "PNP": {"E": "emitter"}}

# A common-centroid pnp array matches its units without dummies
WITHOUT_DUMMIES = {"pnp_array"}

# Blocks drawn from placed primitive cells
BLOCKS = ("quadrupler_core", "qaf", "drive", "quadrupler")

# Check kind of each primitive a block places
# A MIM capacitor array has no tap ring or dummy rows to judge here.
BLOCK_KINDS = {"nfet_pair": "pair", "pfet_pair": "pfet_pair", "mirror": "mirror", "res_array": "res_array"}
NOT_JUDGED = {"cap_array"}


@dataclass
class Terminal:
    name: str
    net_id: int | None
    net_name: str


@dataclass
class Device:
    kind: str
    box: object
    terminals: list

    def on_net(self, net_id) -> bool:
        return net_id is not None and all(terminal.net_id == net_id for terminal in self.terminals)


@dataclass
class LayoutReport:
    cell: str
    kind: str
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    ring: Ring | None = None
    found: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return bool(self.devices) and self.ring is not None and not self.problems


def interior_point(polygon):
    # Find a point inside a polygon
    for piece in polygon.decompose_trapezoids():
        centre = piece.bbox().center()
        if polygon.inside(centre):
            return centre
    return None


def extract(layout, top):
    """Extract the flattened cell's MOS gates, poly resistors and pnp emitters with the nets on their terminals."""
    import klayout.db as db
    shapes = {layer: region(layout, top, layer) for layer in (DIFF, TAP, POLY, POLY_RES, LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)}

    # Derive device and wire layers
    # Poly under the resistor marker is the body, not a wire; left in, it would short both ends of every resistor.
    conductor = shapes[POLY] - shapes[POLY_RES]
    gate = conductor & shapes[DIFF]
    body = shapes[POLY] & shapes[POLY_RES]
    source_drain = shapes[DIFF] - shapes[POLY]
    contacted = [source_drain, shapes[TAP], conductor]
    wiring = [shapes[layer] for layer in (LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)]

    # Register the layers, flat
    # Flat extraction puts every device in the top cell's coordinates, which the row ends need.
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    for index, piece in enumerate(contacted + wiring + [gate, body]):
        l2n.register(piece, f"layer{index}")
    texts = {}
    for layer, label in LABELS.items():
        index = layout.find_layer(*label)
        texts[layer] = db.Texts(top.begin_shapes_rec(index)) if index is not None else db.Texts()
        l2n.register(texts[layer], f"label{label[0]}")

    # Extract the devices
    # The resistors' sheet value of 1 ohm is a placeholder; no value is judged.
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": source_drain, "G": gate, "tS": source_drain, "tD": source_drain, "tG": conductor})
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": conductor})

    # Connect contacts up to metal 3
    for piece in contacted + wiring:
        l2n.connect(piece)
    for piece in contacted:
        l2n.connect(piece, wiring[0])
    for lower, upper in zip(wiring, wiring[1:]):
        l2n.connect(lower, upper)
    for layer, label in texts.items():
        l2n.connect(shapes[layer], label)
    l2n.extract_netlist()

    # Give devices boxes and nets
    devices = []
    to_dbu = db.CplxTrans(layout.dbu).inverted()
    circuit = l2n.netlist().circuit_by_name(top.name)
    for device in circuit.each_device() if circuit else []:
        kind = device.device_class().name
        centre = to_dbu * device.trans.disp
        outline = gate if kind == "MOS" else body
        box = next((polygon.bbox() for polygon in outline.each() if polygon.inside(centre)), db.Box(centre, centre))
        terminals = []
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            terminals.append(Terminal(definition.name, net.cluster_id if net else None, net.expanded_name() if net else "no net"))
        devices.append(Device(kind, box, terminals))

    # Find pnp emitters: p+ diffusion in an n-well under the kit's pnp marker
    emitters = shapes[DIFF] & region(layout, top, PSDM) & region(layout, top, NWELL) & region(layout, top, PNP_MARK)
    for polygon in emitters.each():
        point = interior_point(polygon)
        net = l2n.probe_net(source_drain, point) if point is not None else None
        terminal = Terminal("E", net.cluster_id if net else None, net.expanded_name() if net else "no net")
        devices.append(Device("PNP", polygon.bbox(), [terminal]))
    return l2n, shapes[TAP], devices


def ring_net(l2n, tap, ring: Ring):
    # Probe the ring's tap net
    band = (ring.outline - ring.hole) & tap
    for polygon in band.each():
        point = interior_point(polygon)
        if point is not None:
            net = l2n.probe_net(tap, point)
            if net is not None:
                return net
    return None


def enclosed(devices: list, ring: Ring) -> list:
    # Keep devices inside the hole
    import klayout.db as db
    return [device for device in devices if not db.Region(device.box).inside(ring.hole).is_empty()]


def group_rows(devices: list) -> list:
    """Devices in rows from the bottom, each row from left to right; a device joins a row
    when its centre lies within the height of the row's first device."""
    rows = []
    for device in sorted(devices, key=lambda device: (device.box.center().y, device.box.center().x)):
        if rows:
            first = rows[-1][0].box
            if first.bottom < device.box.center().y < first.top:
                rows[-1].append(device)
                continue
        rows.append([device])
    return [sorted(row, key=lambda device: device.box.center().x) for row in rows]


def describe(device: Device, dbu: float) -> str:
    # Name a device and its nets
    centre = device.box.center()
    names = TERMINALS[device.kind]
    nets = ", ".join(f"{names.get(terminal.name, terminal.name)} on {terminal.net_name}" for terminal in device.terminals)
    return f"{NOUNS[device.kind][0]} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um ({nets})"


def check(path: Path, cell: str, kind: str) -> LayoutReport:
    """Judge one pair, mirror, resistor array or pnp array: a closed p-tap ring around every device
    and, except in a pnp array, a dummy at each row end."""
    if kind not in KINDS:
        raise CheckError(f"{cell}: unknown kind {kind!r}; known: {', '.join(sorted(KINDS))}")
    layout, top = load(path, cell)
    return check_cell(layout, top, kind)


def check_cell(layout, top, kind: str) -> LayoutReport:
    """Judge one cell of a loaded layout in its own coordinates, as `check` does."""
    l2n, taps, extracted = extract(layout, top)
    report = LayoutReport(top.name, kind, [device for device in extracted if device.kind == KINDS[kind]])
    noun = NOUNS[KINDS[kind]][1]
    if not report.devices:
        report.problems.append(f"no {noun} in the cell")
        return report

    # Pick the fullest ring of the cell's kind
    tap = RING_KINDS.get(kind, "p")
    candidates = [ring for ring in find_rings(layout, top) if ring.kind == tap]
    if candidates:
        report.ring = max(candidates, key=lambda ring: len(enclosed(report.devices, ring)))
    else:
        report.problems.append(f"no closed {tap}-tap ring")

    # Check contacts, strap and reach
    net = None
    if report.ring:
        ring = report.ring
        count = len(enclosed(report.devices, ring))
        if ring.sides_contacted < 4:
            report.problems.append(f"{tap}-tap ring contacted on {ring.sides_contacted} of 4 sides")
        if not ring.strapped:
            report.problems.append(f"{tap}-tap ring has no closed metal 1 strap")
        if count < len(report.devices):
            report.problems.append(f"{tap}-tap ring encloses {count} of {len(report.devices)} {noun}")
        net = ring_net(l2n, taps, ring)
        if net is None:
            report.problems.append(f"{tap}-tap ring's net not found")
        report.found.append(f"{tap}-tap ring closed, contacted and strapped, enclosing {count} {noun}")

    # Group and count the rows
    report.rows = group_rows(report.devices)
    lengths = sorted({len(row) for row in report.rows})
    counts = str(lengths[0]) if len(lengths) == 1 else ", ".join(str(len(row)) for row in report.rows)
    report.found.append(f"{len(report.rows)} row{'s' if len(report.rows) > 1 else ''} of {counts} {noun}")
    if kind in WITHOUT_DUMMIES:
        return report

    # Check both ends of each row
    if net is None:
        report.problems.append("dummies not judged without the ring's net")
        return report
    for number, row in enumerate(report.rows, start=1):
        ends = [("left end", row[0]), ("right end", row[-1])] if len(row) > 1 else [("single device", row[0])]
        for end, device in ends:
            if not device.on_net(net.cluster_id):
                report.problems.append(f"row {number} {end}: {describe(device, layout.dbu)} is not a dummy on the ring's net {net.expanded_name()}")
    report.found.append("dummies at both ends of each row")
    return report


def details(report: LayoutReport) -> str:
    # Say what failed, or what was found
    return "; ".join(report.problems if not report.passed else report.found)


def block_instances(block: str) -> list:
    """The primitive instances that a block's layout places, from the block's Python sizes."""
    if block not in BLOCKS:
        raise CheckError(f"{block}: unknown block; known: {', '.join(sorted(BLOCKS))}")

    # Import the blocks late, since the qaf pulls in scipy, about 1 s
    from ..blocks import qaf, quadrupler
    parts = {
        "quadrupler_core": lambda: quadrupler.part_instances("core", quadrupler.CORE),
        "drive": lambda: quadrupler.part_instances("drive", quadrupler.DRIVE),
        "qaf": lambda: qaf.instances(qaf.QAF),
    }
    parts["quadrupler"] = lambda: parts["qaf"]() + parts["drive"]() + parts["quadrupler_core"]()
    return parts[block]()


def check_block(folder: Path, block: str):
    """Judge the subcell of every pair, mirror and resistor array that a block places, each in its own coordinates.

    Yields (passed, line) for each instance, and (None, line) for the block's heading.
    """
    instances = block_instances(block)
    path = Path(folder) / f"{block}.gds"
    judged = [instance for instance in instances if instance.kind in BLOCK_KINDS]
    skipped = [instance.name for instance in instances if instance.kind in NOT_JUDGED]
    yield None, (f"block {block} in {path}: {len(judged)} of {len(instances)} instances to judge; "
                 f"capacitor arrays not judged: {', '.join(skipped) or 'none'}")

    # Read the block once
    if not path.is_file():
        raise CheckError(f"{block}: no block layout at {path}")
    layout, top = load(path, block)
    placed = set(top.called_cells())
    if not judged:
        yield False, f"{block}: no pair, mirror or resistor array to judge"

    # Judge each instance's subcell
    for instance in instances:
        if instance.kind in NOT_JUDGED:
            continue
        kind = BLOCK_KINDS.get(instance.kind)
        label = f"{block}/{instance.name} ({kind or instance.kind})"
        cell = layout.cell(instance.name)
        if kind is None:
            yield False, f"{label}: no layout check for kind {instance.kind}"
        elif cell is None:
            yield False, f"{label}: no subcell {instance.name} in {path}"
        elif cell.cell_index() not in placed:
            yield False, f"{label}: subcell {instance.name} is in the GDS but not placed under {block}"
        else:
            report = check_cell(layout, cell, kind)
            yield report.passed, f"{label}: {details(report)}"


def run(jobs: list) -> int:
    """Print the lines of each job and a closing count; 1 when any fails or none passes.

    A job yields (passed, line), or (None, line) for a heading; a CheckError fails the job where it stands.
    """
    passed = failed = 0
    for job in jobs:
        try:
            for result, line in job():
                if result is None:
                    print(line, flush=True)
                    continue
                print(("pass " if result else "FAIL ") + line, flush=True)
                passed += bool(result)
                failed += not result
        except CheckError as error:
            print(f"FAIL {error}", flush=True)
            failed += 1
    print(f"{passed} passed, {failed} failed", flush=True)
    return 1 if failed or not passed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check that each pair, mirror, resistor array and pnp array has a closed p-tap ring around its devices, "
                                                 "and, except a pnp array, a dummy at both ends of every row.")
    parser.add_argument("cells", nargs="*", help=f"CELL=KIND, KIND one of {', '.join(sorted(KINDS))}")
    parser.add_argument("--block", action="append", default=[], metavar="BLOCK",
                        help=f"judge every pair, mirror and resistor array placed in BLOCK.gds, BLOCK one of {', '.join(BLOCKS)}; repeatable")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds and BLOCK.gds files")
    args = parser.parse_args(argv)
    if not args.cells and not args.block:
        parser.error("name at least one CELL=KIND or --block BLOCK")

    def cell_job(entry):
        # Judge one library cell
        cell, _, kind = entry.partition("=")
        if not kind:
            raise CheckError(f"{cell}: no kind given; write {cell}=KIND, KIND one of {', '.join(sorted(KINDS))}")
        report = check(Path(args.gds) / f"{cell}.gds", cell, kind)
        yield report.passed, f"{cell} ({kind}): {details(report)}"

    jobs = [lambda entry=entry: cell_job(entry) for entry in args.cells]
    jobs += [lambda block=block: check_block(Path(args.gds), block) for block in args.block]
    return run(jobs)


if __name__ == "__main__":
    sys.exit(main())
