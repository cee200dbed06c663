# Quadrupler core layout

from ..magic import Layout
from . import floorplan
from .floorplan import Pin, contact, label, place, wire
from .quadrupler import CORE, CoreSize, part_instances

# Labelled end of a port strap, in 5 nm units
PORT_LENGTH = 200

# Supply track reach either side of the axis, where the drive's supply risers land
SUPPLY_REACH = 22548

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


# Floorplan in 5 nm units: x = 0 is the core's axis and y = 0 the line between the two halves' rows
ROW_GAP = 300                 # each row of pairs stands this far from y = 0
CENTRE_GAP = 400              # each pair stands this far from x = 0
GATE_OFFSET = 462             # gate routes above and below a pair's axis, level with the drive arrays' strap ends
EDGE_GAP = 200                # pair to the outer end of its gate pins
PIN_LENGTH = 400
SOURCE_OFFSET = 3000          # tail node bus above a half's axis
DRAIN_OFFSET = -3000          # d tap below a half's axis
PAIR_JOIN = -5000             # the half's two pairs join rings this far below its axis
DRIVE_JOIN = 2000             # the drive's ground joins the upper left pair's ring this far above its axis
TRACK = 200                   # d tracks either side of the output track at x = 0
CHANNEL = 240                 # pitch of the metal 4 tracks between the rows and the bias mirror
SIDE_GAP = 200                # bias mirror to the load and the reference
PORT_GAP = 300                # load or reference to its port strap
BYPASS_GAP = 1200             # port strap to the bypass
RISER_GAP = 600               # bypass to its metal 5 riser


def outer_edge(parts: dict) -> int:
    # Align both columns' pairs on the wider top pair
    return CENTRE_GAP + parts["top_pair_a"].width


def channel(parts: dict) -> dict:
    """Heights of the metal 4 tracks under the rows, from the top: d, tails, vdd, outp, outn, iref.

    Each d track runs beside its own side's tail, so that the twins see the same neighbours. The supply
    track lies between the tails and the outputs: the two buffer tails carry 2f0 in antiphase, and a
    tail beside outp and the other beside outn would add their ripple in the output.
    """
    low = -ROW_GAP - parts["top_pair_a"].height
    names = ("d", "tail", "vdd", "outp", "outn", "iref")
    return {name: low - 300 - index * CHANNEL for index, name in enumerate(names)}


def gate_pins(parts: dict) -> dict:
    """Where the drive meets each gate: a metal 5 box at the core's side, level with its route."""
    axis = ROW_GAP + parts["top_pair_a"].height // 2
    edge = outer_edge(parts) + EDGE_GAP
    pins = {}
    for names, sy in ((("dap", "dan", "tap", "tan"), 1), (("dbp", "dbn", "tbp", "tbn"), -1)):
        for net, sx, offset in zip(names, (-sy, -sy, sy, sy), (GATE_OFFSET, -GATE_OFFSET, GATE_OFFSET, -GATE_OFFSET)):
            y = sy * (axis + offset)
            x0, x1 = sorted((sx * edge, sx * (edge - PIN_LENGTH)))
            pins[net] = Pin("m5", (x0, y - 160, x1, y + 160))
    return pins


def bias_pins(parts: dict) -> dict:
    """Where the drive meets the mirror's legs for the buffers and the replica, and the supply."""
    tracks = channel(parts)
    edge = outer_edge(parts) + EDGE_GAP
    return {"tail_i": Pin("m4", (-edge, tracks["tail"] - 40, -edge + PIN_LENGTH, tracks["tail"] + 40)),
            "tail_q": Pin("m4", (edge - PIN_LENGTH, tracks["tail"] - 40, edge, tracks["tail"] + 40)),
            "iref": Pin("m4", (-edge, tracks["iref"] - 40, -edge + PIN_LENGTH, tracks["iref"] + 40))}


def draw_half(frame: floorplan.Frame, parts: dict, half: str) -> dict:
    """One half in its own frame: the doubler left of the axis and the top pair right of it, both above y = 0.

    Returns each gate's pin, the tail node's and d tap's contacts and the placed pairs, in local coordinates.
    """
    gates = GATES[half]
    top, doubler = parts[f"top_pair_{half}"], parts[f"doubler_{half}"]
    outer = outer_edge(parts)
    axis = ROW_GAP + top.height // 2

    # Place the doubler on the left and the top pair, mirrored, on the right, both flush with the outer edge
    doubler_cell = place(frame, doubler, f"xdoubler_{half}", -outer, ROW_GAP)
    top_cell = place(frame, top, f"xtop_{half}", CENTRE_GAP, ROW_GAP, "h")

    # Take each gate out to the side on metal 5, the upper gate above the axis and its twin below
    for cell, nets, side in ((doubler_cell, gates["doubler"], -1), (top_cell, gates["top"], 1)):
        for port, net, offset in (("ga", nets[0], GATE_OFFSET), ("gb", nets[1], -GATE_OFFSET)):
            x, y = centre(cell.pin(port))[0], axis + offset
            contact(frame, x, y, "m3", "m5", pad=80)
            end = side * (outer + EDGE_GAP)
            frame.paint("m5", min(x, end), y - 160, max(x, end), y + 160)

    # Join the tail node: the top pair's source and the doubler's drains
    y = axis + SOURCE_OFFSET
    bus(frame, y, [drop(frame, top_cell.pin("s"), y)] + [drop(frame, doubler_cell.pin(port), y) for port in ("da", "db")])

    # Take the d node from the doubler's sources to its track beside the axis
    y = axis + DRAIN_OFFSET
    x = drop(frame, doubler_cell.pin("s"), y)
    contact(frame, -TRACK, y, "m3", "m4", pad=80)
    wire(frame, "m4", x, y, -TRACK, y)

    # Take the top pair's drains down to the output bus at y = 0
    for port in ("da", "db"):
        drop(frame, top_cell.pin(port), 0)

    # Join the two pairs' rings across the gap between the columns
    bridge(frame, doubler_cell, top_cell, axis + PAIR_JOIN, False)
    return {"top": top_cell, "doubler": doubler_cell, "axis": axis,
            "outputs": [centre(top_cell.pin(port))[0] for port in ("da", "db")]}


def gather_bypass(layout: Layout, cap: floorplan.Placed, riser: int, y: int):
    """Join a bypass's top plates on metal 5 bars along both edges and a riser up to a metal 4 track at y."""
    outline = cap.outline
    bars = (outline[1] + 362, outline[3] - 362)
    for net in ("t1", "t2", "t3", "t4"):
        x, y_pin = centre(cap.pin(net))
        bar = bars[0] if y_pin < (outline[1] + outline[3]) // 2 else bars[1]
        xs = (x, riser)
        layout.paint("m5", min(xs) - 160, bar - 160, max(xs) + 160, bar + 160)
    wire(layout, "m5", riser, bars[0], riser, y)
    contact(layout, riser, y, "m4", "m5")

    # Tie the bottom plates to the ring under metal 3, which may not come near the plates
    ring, plates = cap.pin("vss"), cap.pin("b")
    x, y_plate = centre(ring)[0], centre(plates)[1]
    facing_left = plates.box[0] < (outline[0] + outline[2]) // 2
    inside = plates.box[0] + 60 if facing_left else plates.box[2] - 60
    contact(layout, x, y_plate, "m1", "m2")
    contact(layout, inside, y_plate, "m2", "m3", pad=80)
    wire(layout, "m2", x, y_plate, inside, y_plate)


def draw(size: CoreSize = CORE, name: str = "quadrupler_core") -> floorplan.Drawn:
    """The core: half A's row above y = 0 and half B's, its point image, below; the bias mirror, the load,
    the reference and the bypasses under them.

    The doubler of half A and the top pair of half B form the left column, which the I buffer drives;
    the right column is the Q buffer's.
    """
    parts = drawn_parts(size)
    layout = Layout(name)
    halves = {"a": draw_half(floorplan.Frame(layout), parts, "a"),
              "b": draw_half(floorplan.Frame(layout, -1, -1), parts, "b")}
    tracks = channel(parts)
    pins = {}

    # Join the output bus across the middle and take it down the axis
    xs = halves["a"]["outputs"] + [-x for x in halves["b"]["outputs"]]
    bus(layout, 0, xs + [0])
    contact(layout, 0, 0, "m3", "m4", pad=80)
    wire(layout, "m3", 0, 0, 0, tracks["outp"])
    contact(layout, 0, tracks["outp"], "m3", "m4", pad=80)

    # Run both d tracks over the same span, so that the twins see the same wiring
    y_tap = halves["a"]["axis"] + DRAIN_OFFSET
    for x in (-TRACK, TRACK):
        wire(layout, "m3", x, y_tap, x, tracks["d"])
        contact(layout, x, tracks["d"], "m3", "m4", pad=80)

    # Place the bias mirror under the rows with its twin legs' straps either side of the axis
    bias = parts["bias"]
    straps = [bias.pins[port][0].box for port in ("out1", "out2")]
    mirror_centre = (straps[0][0] + straps[1][2]) // 2
    high = tracks["iref"] - 400
    mirror = place(layout, bias, "xbias", -mirror_centre, high - bias.height)

    # Place the load and the reference either side, each with its supply end up
    load = place(layout, parts["load"], "xload", mirror.outline[0] - SIDE_GAP - parts["load"].width, high - parts["load"].height)
    reference = place(layout, parts["reference"], "xreference", mirror.outline[2] + SIDE_GAP,
                      high - parts["reference"].height, "v")

    # Place the bypasses outside them, mirror images about the axis
    bypass = parts["bypass"]
    x_port = {"outp": load.outline[0] - PORT_GAP, "outn": -(load.outline[0] - PORT_GAP)}
    inner = -x_port["outp"] + BYPASS_GAP
    bypass_a = place(layout, bypass, "xbypass_a", -inner - bypass.width, high - bypass.height)
    bypass_b = place(layout, bypass, "xbypass_b", inner, high - bypass.height, "h")
    bottom = bypass_a.outline[1]

    # Join each d node: the doubler's track, the mirror leg and the bypass's riser
    for leg, cap, side in (("out1", bypass_a, -1), ("out2", bypass_b, 1)):
        riser = side * (inner - RISER_GAP)
        gather_bypass(layout, cap, riser, tracks["d"])
        bus(layout, tracks["d"], [side * TRACK, drop(layout, mirror.pin(leg), tracks["d"]), riser])

    # Join the output to the load's lower end and take it down to the bottom edge
    y = tracks["outp"]
    x = x_port["outp"]
    wire(layout, "m4", 0, y, x, y)
    contact(layout, x, y, "m3", "m4", pad=80)
    pin = load.pin("b")
    x_pad, y_pad = resistor_contact(layout, pin, pin.box[0] + 200)
    wire(layout, "m3", x_pad, y_pad, x, y_pad)
    pins["outp"] = [port_strap(layout, x, y, bottom)]

    # Join the reference output to its mirror leg and take it down to the bottom edge
    y = tracks["outn"]
    x = x_port["outn"]
    wire(layout, "m4", drop(layout, mirror.pin("out5"), y), y, x, y)
    contact(layout, x, y, "m3", "m4", pad=80)
    pin = reference.pin("b")
    x_pad, y_pad = resistor_contact(layout, pin, pin.box[2] - 125)
    wire(layout, "m3", x_pad, y_pad, x, y_pad)
    pins["outn"] = [port_strap(layout, x, y, bottom)]

    # Take the buffer tails and the reference current out to the drive beside the rows
    found = bias_pins(parts)
    for port, net, track in (("out3", "tail_i", "tail"), ("out4", "tail_q", "tail"), ("iref", "iref", "iref")):
        y = tracks[track]
        x = drop(layout, mirror.pin(port), y)
        target = found[net]
        end = target.box[0] if target.box[0] < 0 else target.box[2]
        wire(layout, "m4", x, y, end, y)
        pins[net] = [target]

    # Feed both resistors from a supply track that reaches the drive's risers on both sides
    y = tracks["vdd"]
    for cell, x in ((load, load.pin("a").box[2] - 200), (reference, reference.pin("a").box[0] + 125)):
        x, y_pad = resistor_contact(layout, cell.pin("a"), x)
        wire(layout, "m3", x, y_pad, x, y)
        contact(layout, x, y, "m3", "m4", pad=80)
    reach = SUPPLY_REACH
    wire(layout, "m4", -reach, y, reach, y)
    for x in (-reach, reach):
        contact(layout, x, y, "m4", "m5")
        layout.paint("m5", x - 160, y - 160, x + 160, y + 640)
    pins["vdd"] = [Pin("m5", (-reach - 160, y - 160, -reach + 160, y + 160))]

    # Join every ring into one ground: the two rows at both outer columns, the lower row to the mirror,
    # and the mirror to the load, the reference and the bypasses
    x_join = outer_edge(parts) - 300
    layout.paint("m1", -x_join - 100, -ROW_GAP - 70, -x_join + 100, ROW_GAP + 70)
    layout.paint("m1", x_join - 100, -ROW_GAP - 70, x_join + 100, ROW_GAP + 70)
    layout.paint("m1", -x_join - 100, mirror.outline[3] - 70, -x_join + 100, -ROW_GAP - parts["top_pair_a"].height + 70)
    bridge(layout, mirror, load, mirror.outline[3] - 2000, False)
    bridge(layout, mirror, reference, mirror.outline[3] - 2000, False)
    bridge(layout, load, bypass_a, load.outline[3] - 4000, False)
    bridge(layout, reference, bypass_b, reference.outline[3] - 4000, False)
    ring = mirror.pin("vss")
    pins["vss"] = [Pin("m1", (ring.box[0], ring.box[1], ring.box[2], ring.box[1] + 2000))]

    # Name the inner nodes that benches probe
    for net, half, cell, port in (("d_a", "a", "doubler", "s"), ("d_b", "b", "doubler", "s"),
                                  ("s_a", "a", "top", "s"), ("s_b", "b", "top", "s")):
        frame = floorplan.Frame(layout, *((1, 1) if half == "a" else (-1, -1)))
        x0, y0, x1, y1 = halves[half][cell].pin(port).box
        label(layout, net, frame.pin(Pin("m3", (x0, y1 - 200, x1, y1))), port=False)

    # Label the gates where the drive meets them
    for net, pin in gate_pins(parts).items():
        pins[net] = [pin]

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise floorplan.LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    ports = {port: pins[port] for port in PORTS}
    outline = (bypass_a.outline[0], bottom, bypass_b.outline[2], ROW_GAP + parts["top_pair_a"].height)
    y = halves["a"]["axis"] + DRIVE_JOIN
    landings = {"drive": Pin("m1", (-outer_edge(parts), y - 100, -outer_edge(parts) + 70, y + 100))}
    return floorplan.Drawn(layout, ports, outline, landings)
