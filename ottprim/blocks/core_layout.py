# Quadrupler core layout

from ..magic import Layout
from . import floorplan
from .floorplan import Pin, contact, label, place, wire
from .quadrupler import CORE, CoreSize, part_instances

# Spacing between cells and bands, in 5 nm units
CELL_GAP = 200                # ring to ring beside each other
BAND = 180                    # pitch of the metal 4 buses between the resistors and the pairs
GATE_REACH = 600              # gate straps above the pairs, where the drive takes them
PORT_LENGTH = 200             # labelled end of a port strap

# Ports in the schematic's order
PORTS = ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn", "outp", "outn", "iref", "tail_i", "tail_q", "vdd", "vss")

# Gate nets of each half: the top pair on one phase, the doubler on the other
GATES = {"a": {"top": ("tap", "tan"), "doubler": ("dap", "dan")},
         "b": {"top": ("tbp", "tbn"), "doubler": ("dbp", "dbn")}}


def drawn_parts(size: CoreSize) -> dict:
    # Draw each primitive once
    return {instance.name.removeprefix("core_"): floorplan.primitive(instance) for instance in part_instances("core", size)}


def centre(pin: Pin) -> tuple:
    x0, y0, x1, y1 = pin.box
    return (x0 + x1) // 2, (y0 + y1) // 2


def strap_to(layout: Layout, pin: Pin, y: int):
    """Run a metal 3 strap on from its pin to a height, over or under its cell."""
    x, _ = centre(pin)
    x0, y0, x1, y1 = pin.box
    layout.paint("m3", x0, min(y0, y - 52), x1, max(y1, y + 52))
    return x


def drop(layout: Layout, pin: Pin, y: int):
    """Take a strap down or up to a metal 4 bus at height y."""
    x = strap_to(layout, pin, y)
    contact(layout, x, y, "m3", "m4", pad=80)
    return x


def bus(layout: Layout, y: int, xs: list):
    # Join contacts on one metal 4 bus
    wire(layout, "m4", min(xs), y, max(xs), y)


def resistor_contact(layout: Layout, pin: Pin, x: int, top: str = "m3") -> tuple:
    """Climb from a resistor's metal 1 pad at x to a higher metal."""
    _, y = centre(pin)
    contact(layout, x, y, "m1", top)
    return x, y


def bridge(layout: Layout, first: floorplan.Placed, second: floorplan.Placed, where: int, vertical: bool):
    """Join two neighbouring rings with metal 1 across the gap between them, at one x or y."""
    a, b = first.outline, second.outline
    half = 100
    if vertical:
        low, high = (a, b) if a[1] < b[1] else (b, a)
        layout.paint("m1", where - half, low[3] - 70, where + half, high[1] + 70)
    else:
        left, right = (a, b) if a[0] < b[0] else (b, a)
        layout.paint("m1", left[2] - 70, where - half, right[0] + 70, where + half)


def port_strap(layout: Layout, x: int, y_from: int, y_to: int) -> Pin:
    """Run a metal 3 strap to the cell's edge; its end is the port's pin."""
    wire(layout, "m3", x, y_from, x, y_to)
    end = (x - 40, y_to - PORT_LENGTH, x + 40, y_to) if y_to > y_from else (x - 40, y_to, x + 40, y_to + PORT_LENGTH)
    return Pin("m3", end)


def draw(size: CoreSize = CORE, name: str = "quadrupler_core") -> floorplan.Drawn:
    """The core: two mirrored halves about x = 0, the load and reference between, the bias mirror below."""
    parts = drawn_parts(size)
    layout = Layout(name)

    # Place the bias mirror with its twin legs' straps either side of the axis
    bias = parts["bias"]
    straps = [bias.pins[port][0].box for port in ("out1", "out2")]
    mirror_centre = (straps[0][0] + straps[1][2]) // 2
    mirror = place(layout, bias, "xbias", -mirror_centre, -bias.height)

    # Place the load and reference either side of the strap channel
    low = 3 * BAND
    channel = 1000
    load = place(layout, parts["load"], "xload", -channel - parts["load"].width, low, "v")
    reference = place(layout, parts["reference"], "xreference", channel, low, "v")
    high = low + max(parts["load"].height, parts["reference"].height)
    buses = [high + index * BAND for index in range(1, 8)]

    # Place the pairs of each half above them, mirror images about the axis
    row = buses[-1] + BAND
    half = 600
    doubler_a = place(layout, parts["doubler_a"], "xdoubler_a", -half - parts["doubler_a"].width, row)
    top_a = place(layout, parts["top_pair_a"], "xtop_a", doubler_a.outline[0] - CELL_GAP - parts["top_pair_a"].width, row)
    doubler_b = place(layout, parts["doubler_b"], "xdoubler_b", half, row, "h")
    top_b = place(layout, parts["top_pair_b"], "xtop_b", doubler_b.outline[2] + CELL_GAP, row, "h")
    row_top = row + parts["top_pair_a"].height
    edge = row_top + GATE_REACH

    # Place the bypasses outside, their tops level with the pairs' tops
    bypass = parts["bypass"]
    bypass_a = place(layout, bypass, "xbypass_a", top_a.outline[0] - 4 * CELL_GAP - bypass.width, row_top - bypass.height)
    bypass_b = place(layout, bypass, "xbypass_b", top_b.outline[2] + 4 * CELL_GAP, row_top - bypass.height, "h")
    bottom = mirror.outline[1]
    pins = {}

    # Take the gates up to the top edge
    for half_name, top, doubler in (("a", top_a, doubler_a), ("b", top_b, doubler_b)):
        for cell, nets in ((top, GATES[half_name]["top"]), (doubler, GATES[half_name]["doubler"])):
            for port, net in zip(("ga", "gb"), nets):
                pin = cell.pin(port)
                pins[net] = [port_strap(layout, centre(pin)[0], pin.box[3] - 100, edge)]

    # Take the bias legs for the drive and the reference current up the channel
    for port, net in (("out3", "tail_i"), ("out4", "tail_q"), ("iref", "iref")):
        pin = mirror.pin(port)
        pins[net] = [port_strap(layout, centre(pin)[0], pin.box[3] - 100, edge)]

    # Join each half's tail node: the top pair's source to the doubler's drains
    for top, doubler in ((top_a, doubler_a), (top_b, doubler_b)):
        y = buses[4]
        xs = [drop(layout, top.pin("s"), y)] + [drop(layout, doubler.pin(port), y) for port in ("da", "db")]
        bus(layout, y, xs)

    # Join each d node: the mirror leg, the doubler's sources and the bypass
    for leg, doubler, cap in (("out1", doubler_a, bypass_a), ("out2", doubler_b, bypass_b)):
        y = buses[1]
        xs = [drop(layout, mirror.pin(leg), y), drop(layout, doubler.pin("s"), y)]

        # Gather the bypass's tops on metal 5 below and above it, and drop to the bus beside it
        outline = cap.outline
        riser = outline[2] + 400 if cap is bypass_a else outline[0] - 400
        bars = (outline[1] - 400, outline[3] + 400)
        for net in ("t1", "t2", "t3", "t4"):
            pin = cap.pin(net)
            x, _ = centre(pin)
            bar = bars[0] if pin.box[1] < (outline[1] + outline[3]) // 2 else bars[1]
            wire(layout, "m5", x, centre(pin)[1], x, bar)
        for bar in bars:
            wire(layout, "m5", min(riser, outline[0] + 2000), bar, max(riser, outline[2] - 2000), bar)
        wire(layout, "m5", riser, min(bars[0], y), riser, max(bars[1], y))
        contact(layout, riser, y, "m4", "m5")
        xs.append(riser)
        bus(layout, y, xs)

        # Tie the bottom plates to the ring under metal 3, which may not come near the plates
        ring, plates = cap.pin("vss"), cap.pin("b")
        x, y_plate = centre(ring)[0], centre(plates)[1]
        inside = plates.box[0] + 60 if cap is bypass_a else plates.box[2] - 60
        contact(layout, x, y_plate, "m1", "m2")
        contact(layout, inside, y_plate, "m2", "m3", pad=80)
        wire(layout, "m2", x, y_plate, inside, y_plate)

    # Join the output: both top pairs' drains and the load, down to the bottom edge
    y = buses[3]
    xs = [drop(layout, cell.pin(port), y) for cell in (top_a, top_b) for port in ("da", "db")]
    pin = load.pin("b")
    x = pin.box[0] + 200
    resistor_contact(layout, pin, x)
    contact(layout, x, y, "m3", "m4", pad=80)
    xs.append(x)
    bus(layout, y, xs)
    pins["outp"] = [port_strap(layout, x, y, bottom)]

    # Join the reference output to its mirror leg just above the mirror, far from the tails' straps
    y = 2 * BAND
    pin = reference.pin("b")
    x = pin.box[2] - 125
    resistor_contact(layout, pin, x)
    wire(layout, "m3", x, centre(pin)[1], x, y)
    contact(layout, x, y, "m3", "m4", pad=80)
    bus(layout, y, [x, drop(layout, mirror.pin("out5"), y)])
    pins["outn"] = [port_strap(layout, x, y, bottom)]

    # Feed both resistors from a supply bus below them
    y = BAND
    xs = []
    for cell in (load, reference):
        pin = cell.pin("a")
        x = pin.box[0] + 125 if cell is reference else pin.box[2] - 200
        resistor_contact(layout, pin, x)
        wire(layout, "m3", x, centre(pin)[1], x, y)
        contact(layout, x, y, "m3", "m4", pad=80)
        xs.append(x)
    left, right = bypass_a.outline[0], bypass_b.outline[2]
    bus(layout, y, [left, right])
    pins["vdd"] = [Pin("m4", (left, y - 40, left + 400, y + 40))]

    # Join every ring into one ground
    middle = row + parts["top_pair_a"].height // 2
    bridge(layout, mirror, load, load.outline[0] + 300, True)
    bridge(layout, mirror, reference, reference.outline[2] - 300, True)
    bridge(layout, load, doubler_a, load.outline[2] - 400, True)
    bridge(layout, reference, doubler_b, reference.outline[0] + 400, True)
    for first, second in ((top_a, doubler_a), (top_b, doubler_b), (bypass_a, top_a), (bypass_b, top_b)):
        bridge(layout, first, second, middle, False)
    ring = mirror.pin("vss")
    pins["vss"] = [Pin("m1", (ring.box[0], ring.box[1], ring.box[2], ring.box[1] + 2000))]

    # Name the inner nodes that benches probe
    for net, cell, port in (("d_a", doubler_a, "s"), ("d_b", doubler_b, "s"), ("s_a", top_a, "s"), ("s_b", top_b, "s")):
        x0, y0, x1, y1 = cell.pin(port).box
        label(layout, net, Pin("m3", (x0, y0, x1, y0 + 200)), port=False)

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise floorplan.LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    ports = {port: pins[port] for port in PORTS}
    outline = (bypass_a.outline[0], bottom, bypass_b.outline[2], edge)
    return floorplan.Drawn(layout, ports, outline, {"top": floorplan.ring_side(bypass_a, "top")})
