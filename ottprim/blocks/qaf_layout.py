# Quadrature all-pass network layout

from dataclasses import dataclass

from ..magic import Layout
from . import floorplan, qaf
from .core_layout import bridge, centre
from .floorplan import Pin, Placed, contact, label, place, wire
from .qaf import QAF, QafSize

# Spacing in 5 nm units
CELL_GAP = 200                # ring to ring between a section's two legs
CHANNEL_MARGIN = 300          # cell edge to the nearest bus of a channel
TRACK_PITCH = 240             # buses of one channel, wide enough for a via4 pad beside a bus
OUTER_STRAP = 150             # bottom plate feed beside its array, 1.76 um from the plates for capm.11
STUB_PITCH = 400              # input straps between the two paths
BOTTOM = 700                  # cell edge to the lowest row, where the outputs drop to metal 3
TOP_REACH = 600               # highest bus to the cell's top edge
PORT_LENGTH = 200             # labelled end of a port strap
PORT_HALF = 40                # half width of a metal 3 strap

PORTS = qaf.PORTS
PATHS = {"i": ("i1", "i2"), "q": ("q1", "q2")}

# A section's n leg is its p leg mirrored about the section's vertical axis
MIRROR = {"N": "h", "v": "180"}


@dataclass
class Plan:
    """Placed instances by instance name and the vertical axis of every section."""

    placed: dict
    axes: dict


def upper(drawn: floorplan.Drawn, port: str) -> bool:
    # Tell whether a pin sits in the upper half of its cell
    _, y = centre(drawn.pins[port][0])
    return 2 * y > drawn.outline[1] + drawn.outline[3]


def place_pair(layout: Layout, parts: dict, kind: str, section: str, axis: int, y: int, orientation: str) -> dict:
    """Place a section's p leg left of its axis and the n leg as its mirror image right of it."""
    p, n = (qaf.instance_name(kind, section, leg) for leg in qaf.LEGS)
    legs = {"p": place(layout, parts[p], f"x{p}", axis - CELL_GAP // 2 - parts[p].width, y, orientation),
            "n": place(layout, parts[n], f"x{n}", axis + CELL_GAP // 2, y, MIRROR[orientation])}
    return legs


def top(legs: dict) -> int:
    return max(cell.outline[3] for cell in legs.values())


def climb(layout: Layout, cell: Placed, port: str) -> tuple:
    """Climb from a resistor's metal 1 pad to metal 3 at the pad's centre."""
    x, y = centre(cell.pin(port))
    contact(layout, x, y, "m1", "m3")
    return x, y


def plate_riser(layout: Layout, cell: Placed, axis: int, low: int, high: int) -> int:
    """Join a capacitor array's top plates on metal 5 and run the column nearest the axis from low to high."""
    columns = {}
    for port in cell.drawn.pins:
        if port.startswith("t"):
            x, y = centre(cell.pin(port))
            columns.setdefault(x, []).append(y)

    # Join each column over its own plates, then the columns along the lowest pins
    for x, heights in columns.items():
        wire(layout, "m5", x, min(heights), x, max(heights))
    lowest = min(min(heights) for heights in columns.values())
    if len(columns) > 1:
        wire(layout, "m5", min(columns), lowest, max(columns), lowest)

    # Run the exit column out to its channels
    riser = min(columns, key=lambda x: abs(x - axis))
    wire(layout, "m5", riser, min(low, *columns[riser]), riser, max(high, *columns[riser]))
    return riser


def plate_feed(layout: Layout, cell: Placed, axis: int, reach: int) -> int:
    """Feed a capacitor array's bottom sheet from a metal 3 strap beside it, under its ring on metal 2."""
    pin = cell.pin("b")
    _, y = centre(pin)
    if cell.outline[0] < axis:
        x, inside = cell.outline[0] - OUTER_STRAP, pin.box[0] + 60
    else:
        x, inside = cell.outline[2] + OUTER_STRAP, pin.box[2] - 60
    wire(layout, "m3", x, y, x, reach)
    contact(layout, x, y, "m2", "m3", pad=80)
    wire(layout, "m2", x, y, inside, y)
    contact(layout, inside, y, "m2", "m3", pad=80)
    return x


def tap(layout: Layout, x: int, y: int, metal: str = "m3"):
    # Join a vertical to its bus
    if metal == "m5":
        contact(layout, x, y, "m4", "m5")
    else:
        contact(layout, x, y, "m3", "m4", pad=80)


def bus(layout: Layout, y: int, xs: list):
    wire(layout, "m4", min(xs), y, max(xs), y)


def draw_path(layout: Layout, parts: dict, nets: dict, path: str, axis: int) -> dict:
    """Stack one path from its outputs at the bottom to its inputs at the top; return its rows, ports and input taps."""
    first, second = PATHS[path]
    name = qaf.instance_name

    # Turn resistors so b leaves downward and capacitors so b sits near the top
    def turn(kind, section):
        drawn = parts[name(kind, section, "p")]
        return ("v" if upper(drawn, "b") else "N") if kind == "r" else ("N" if upper(drawn, "b") else "v")

    # Place the rows from the bottom, with a channel between each two
    lower_caps = place_pair(layout, parts, "c", second, axis, BOTTOM, turn("c", second))
    outputs = top(lower_caps) + CHANNEL_MARGIN
    lower_resistors = place_pair(layout, parts, "r", second, axis, outputs + CHANNEL_MARGIN, turn("r", second))
    middle = (top(lower_resistors) + CHANNEL_MARGIN, top(lower_resistors) + CHANNEL_MARGIN + TRACK_PITCH)
    upper_caps = place_pair(layout, parts, "c", first, axis, middle[1] + CHANNEL_MARGIN, turn("c", first))
    inner = top(upper_caps) + CHANNEL_MARGIN
    upper_resistors = place_pair(layout, parts, "r", first, axis, inner + CHANNEL_MARGIN, turn("r", first))
    inputs = (top(upper_resistors) + CHANNEL_MARGIN, top(upper_resistors) + CHANNEL_MARGIN + TRACK_PITCH)
    rows = (lower_caps, lower_resistors, upper_caps, upper_resistors)
    pins, taps, straps = {}, {}, []

    for leg, other in (("p", "n"), ("n", "p")):
        # Join the output: resistor b and the lower capacitors' top plates, then down to the bottom edge
        x, y = climb(layout, lower_resistors[leg], "b")
        wire(layout, "m3", x, y, x, outputs)
        tap(layout, x, outputs)
        riser = plate_riser(layout, lower_caps[leg], axis, BOTTOM // 2, outputs)
        tap(layout, riser, outputs, "m5")
        bus(layout, outputs, [x, riser])
        contact(layout, riser, BOTTOM // 2, "m3", "m5")
        wire(layout, "m3", riser, BOTTOM // 2, riser, PORT_HALF)
        net = nets[(name("r", second, leg), "b")]
        pins[net] = [Pin("m3", (riser - PORT_HALF, 0, riser + PORT_HALF, PORT_LENGTH))]

        # Join the first section's output: its resistor b and its capacitors' top plates, on one shared track
        x, y = climb(layout, upper_resistors[leg], "b")
        wire(layout, "m3", x, y, x, inner)
        tap(layout, x, inner)
        riser = plate_riser(layout, upper_caps[leg], axis, middle[0], inner)
        tap(layout, riser, inner, "m5")
        bus(layout, inner, [x, riser])

        # Carry it down to the second section: this leg's resistor a and the other leg's capacitors' bottom sheet
        track = middle[0] if leg == "p" else middle[1]
        tap(layout, riser, track, "m5")
        x, y = climb(layout, lower_resistors[leg], "a")
        wire(layout, "m3", x, y, x, middle[1])
        tap(layout, x, track)
        feed = plate_feed(layout, lower_caps[other], axis, middle[1])
        straps.append(feed)
        tap(layout, feed, track)
        bus(layout, track, [riser, x, feed])

        # Reach up to the input channel: this leg's resistor a and the other leg's capacitors' bottom sheet
        net = nets[(name("r", first, leg), "a")]
        x, y = climb(layout, upper_resistors[leg], "a")
        wire(layout, "m3", x, y, x, inputs[1])
        feed = plate_feed(layout, upper_caps[other], axis, inputs[1])
        straps.append(feed)
        taps.setdefault(net, []).extend([x, feed])

    # Join the rings: the two legs of every row, then each row to the next on both sides
    for legs in rows:
        middle_y = (legs["p"].outline[1] + legs["p"].outline[3]) // 2
        bridge(layout, legs["p"], legs["n"], middle_y, False)
    for below, above in zip(rows, rows[1:]):
        for leg, side in (("p", -1), ("n", 1)):
            bridge(layout, below[leg], above[leg], axis + side * (CELL_GAP // 2 + 300), True)
    return dict(rows=rows, pins=pins, taps=taps, inputs=inputs, straps=straps)


def draw_plan(size: QafSize = QAF, name: str = "qaf") -> tuple:
    """The network and its plan: the I path left, the Q path right, each section's legs mirrored about its axis."""
    instances = qaf.instances(size)
    parts = {instance.name: floorplan.primitive(instance) for instance in instances}
    nets = {(instance.name, port): net for instance, wired in qaf.connections(size) for port, net in zip(instance.ports, wired)}
    layout = Layout(name)

    # Size each path by its widest leg and its bottom plate feeds
    def half(path):
        widest = max(parts[instance.name].width for instance in instances if instance.name.split("_")[2][0] == path)
        return CELL_GAP // 2 + widest + OUTER_STRAP

    # Set the axes with the input straps between the paths
    axis_i = half("i") + PORT_HALF
    stubs = {"inp": axis_i + half("i") + STUB_PITCH, "inn": axis_i + half("i") + 2 * STUB_PITCH}
    axis_q = stubs["inn"] + STUB_PITCH + half("q")
    axes = {section: axis for path, axis in (("i", axis_i), ("q", axis_q)) for section in PATHS[path]}

    # Draw both paths
    paths = {path: draw_path(layout, parts, nets, path, axes[PATHS[path][0]]) for path in PATHS}
    placed = {cell.name.removeprefix("x"): cell for found in paths.values() for legs in found["rows"] for cell in legs.values()}
    pins = {net: found for path in paths.values() for net, found in path["pins"].items()}

    # Run both inputs from the top edge down past the Q path's input channel to the I path's
    edge = max(path["inputs"][1] for path in paths.values()) + TOP_REACH
    lowest = min(path["inputs"][0] for path in paths.values())
    for track, net in enumerate(("inn", "inp")):
        x = stubs[net]
        wire(layout, "m3", x, lowest, x, edge - PORT_HALF)
        pins[net] = [Pin("m3", (x - PORT_HALF, edge - PORT_LENGTH, x + PORT_HALF, edge))]
        for path in paths.values():
            tap(layout, x, path["inputs"][track])

    # Join each path's input taps on buses of one length for both inputs
    for path, found in paths.items():
        xs = [x for taps in found["taps"].values() for x in taps] + list(stubs.values())
        for track, net in enumerate(("inn", "inp")):
            y = found["inputs"][track]
            for x in found["taps"][net]:
                tap(layout, x, y)
            bus(layout, y, xs)

    # Join the two paths' rings across the gap, where their upper capacitors face each other
    left, right = paths["i"]["rows"][2]["n"], paths["q"]["rows"][2]["p"]
    low, high = max(left.outline[1], right.outline[1]), min(left.outline[3], right.outline[3])
    bridge(layout, left, right, (low + high) // 2, False)
    ring = paths["i"]["rows"][0]["p"].pin("vss")
    pins["vss"] = [Pin("m1", (ring.box[0], ring.box[1], ring.box[2], ring.box[1] + 2000))]

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise floorplan.LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    straps = [x for path in paths.values() for x in path["straps"]]
    outline = (min(straps) - PORT_HALF, 0, max(straps) + PORT_HALF, edge)
    ports = {port: pins[port] for port in PORTS}
    landings = {"bottom": floorplan.ring_side(paths["i"]["rows"][0]["n"], "bottom")}
    return floorplan.Drawn(layout, ports, outline, landings), Plan(placed, axes)


def draw(size: QafSize = QAF, name: str = "qaf") -> floorplan.Drawn:
    """The quadrature all-pass network, clean in Magic's rules."""
    drawn, _ = draw_plan(size, name)
    return drawn
