# Quadrupler drive layout

from ..magic import Layout, LayoutError
from . import core_layout, floorplan
from .core_layout import bridge, centre, drop, resistor_contact, strap_to
from .floorplan import Frame, Pin, contact, label, place, wire
from .quadrupler import DRIVE, DriveSize, part_instances

# Ports in the schematic's order
PORTS = ("ip", "in", "qp", "qn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn",
         "ibias", "iref", "tail_i", "tail_q", "vdd", "vss")

# Gates of the core and the buffer output behind each, as templates/drive.spice.j2 wires them
COUPLING = {"i_p": ("dap", "tbp"), "i_n": ("dan", "tbn"), "q_p": ("dbp", "tap"), "q_n": ("dbn", "tan")}
TWIN = {"tap": "tan", "tan": "tap", "tbp": "tbn", "tbn": "tbp", "dap": "dan", "dan": "dap", "dbp": "dbn", "dbn": "dbp"}

# Each quadrant's gates, the outer one first, and its mirror frame: the I path on the left, the Q path
# on the right, half A above y = 0 and half B below
QUADRANTS = {"i_a": (("dap", "dan"), (1, 1)), "i_b": (("tbp", "tbn"), (1, -1)),
             "q_a": (("tap", "tan"), (-1, 1)), "q_b": (("dbp", "dbn"), (-1, -1))}
PATHS = {"i": (1, "i_p", "i_n", "ip", "in", "tail_i"), "q": (-1, "q_p", "q_n", "qp", "qn", "tail_q")}

# Floorplan in 5 nm units, measured outwards from the core's side
RESISTOR_GAP = 200            # core to the inner gate bias resistor
GBIAS_GAP = 600               # between a quadrant's two resistors, where the gbias track runs
ARRAY_GAP = 400               # outer resistor to the coupling arrays
ARRAY_SPLIT = 100             # each array stands this far from its pair's axis
BUS_PITCH = 400               # the buffer output buses beside the arrays
COLUMN_GAP = 400              # buses to the buffer column, and the pair to its loads
INPUT_PITCH = 200             # the input tracks beside the buffer column
JOG_PITCH = 150               # the inputs' jogs between the pair and its upper load
OUTPUT_OFFSET = 600           # buffer outputs leave the pair above and below its middle
TAIL_JOG = 200                # the tail's jog under the pair
BIAS_LEVELS = {"vdd": 300, "gbias": 1000, "ibias": 1200}   # top channel tracks above the rows
PARTS_LEVEL = 1600            # bias parts above the rows
PART_GAP = 400
WELL_GAP = 800                # the p-channel load's n-well reaches 220 nm past its outline
LINK = 200                    # replica's link to the iref riser, under the bias parts
EDGE_MARGIN = 400
COLUMN_JOIN = 3000            # the buffer column's ring joins the arrays' this far above the pair's axis


def drawn_parts(size: DriveSize) -> dict:
    # Draw each primitive once
    return {instance.name.removeprefix("drive_"): floorplan.primitive(instance) for instance in part_instances("drive", size)}


def columns(parts: dict, core: dict) -> dict:
    """The x of each column of the left half, as distances left of the axis."""
    resistor, array, load = parts["bias_resistor"], parts["coupling"], parts["load"]
    edge = core["edge"]
    inner = edge + RESISTOR_GAP
    gbias = inner + resistor.width + GBIAS_GAP // 2
    outer = inner + resistor.width + GBIAS_GAP
    arrays = outer + resistor.width + ARRAY_GAP
    bus_p = arrays + array.width + BUS_PITCH
    bus_n = bus_p + BUS_PITCH
    column = bus_n + COLUMN_GAP
    column_outer = column + max(load.width, parts["pair_i"].width)
    inputs = {"n": column_outer + 300, "p": column_outer + 300 + INPUT_PITCH}
    if core_layout.SUPPLY_REACH - inputs["p"] < 400:
        raise LayoutError(f"the supply riser at {core_layout.SUPPLY_REACH} lies within the buffer column's tracks")
    return dict(edge=edge, inner=inner, gbias=gbias, outer=outer, arrays=arrays, bus_n=bus_n, bus_p=bus_p,
                column=column, column_outer=column_outer, inputs=inputs, tail=column_outer + 300,
                supply=core_layout.SUPPLY_REACH, iref=edge + RESISTOR_GAP // 2)


def core_geometry() -> dict:
    # Take the core's side, its gate routes' heights and its channel
    parts = core_layout.drawn_parts(core_layout.CORE)
    return {"edge": core_layout.outer_edge(parts) + core_layout.EDGE_GAP,
            "axis": core_layout.ROW_GAP + parts["top_pair_a"].height // 2,
            "top": core_layout.ROW_GAP + parts["top_pair_a"].height,
            "tracks": core_layout.channel(parts), "gates": core_layout.gate_pins(parts),
            "bias": core_layout.bias_pins(parts)}


def draw_quadrant(frame: Frame, parts: dict, core: dict, x: dict, gates: tuple) -> dict:
    """Two gates of one pair in their frame, above y = 0 and left of the axis: their bias resistors and
    coupling arrays, the outer gate's above the pair's axis and its twin's, the mirror image, below.

    Returns the heights of the arrays' bottom plate pins and of the resistors' gbias pads, and the placed cells.
    """
    outer_gate, inner_gate = gates
    resistor, array = parts["bias_resistor"], parts["coupling"]
    axis = core["axis"]
    placed = {}

    # Place the resistors beside the core and the arrays beside them, each gate's array facing its route
    low = axis - resistor.height // 2
    placed[outer_gate + "_resistor"] = place(frame, resistor, f"xbias_{outer_gate}", -x["inner"] - resistor.width, low, "h")
    placed[inner_gate + "_resistor"] = place(frame, resistor, f"xbias_{inner_gate}", -x["outer"] - resistor.width, low)
    left = -x["arrays"] - array.width
    placed[outer_gate] = place(frame, array, f"xcoupling_{outer_gate}", left, axis + ARRAY_SPLIT)
    placed[inner_gate] = place(frame, array, f"xcoupling_{inner_gate}", left, axis - ARRAY_SPLIT - array.height, "v")

    # Gather each array's top plates on a metal 5 bar along its edge, on to the core's gate pin
    routes = {}
    for gate in gates:
        cell = placed[gate]
        y = core["gates"][gate].box[1] + 160 if frame.sy > 0 else -(core["gates"][gate].box[1] + 160)
        xs = [centre(cell.pin(port))[0] for port in ("t1", "t2")]
        frame.paint("m5", min(xs) - 160, y - 160, -x["edge"] + core_layout.PIN_LENGTH, y + 160)
        routes[gate] = y

    # Run each resistor's gate end up past both routes, so that twins carry the same stub
    highest = max(routes.values())
    for gate in gates:
        pad = placed[gate + "_resistor"].pin("a")
        x_pad, y_pad = resistor_contact(frame, pad, centre(pad)[0])
        wire(frame, "m3", x_pad, y_pad, x_pad, highest)
        contact(frame, x_pad, routes[gate], "m3", "m5", pad=80)

    # Take each resistor's bias end to the gbias track between them
    pads = []
    for gate in gates:
        pad = placed[gate + "_resistor"].pin("b")
        x_pad, y_pad = centre(pad)
        contact(frame, x_pad, y_pad, "m1", "m2")
        wire(frame, "m2", x_pad, y_pad, -x["gbias"], y_pad)
        pads.append(y_pad)
    contact(frame, -x["gbias"], pads[0], "m2", "m3", pad=80)

    # Take each array's bottom plates out to its buffer output's bus from the end nearest the pair's axis
    plates = {}
    for gate, bus in ((outer_gate, x["bus_p"]), (inner_gate, x["bus_n"])):
        plate = placed[gate].pin("b")
        y = plate.box[1] + 60 if gate == outer_gate else plate.box[3] - 60
        inside = plate.box[0] + 60
        contact(frame, inside, y, "m2", "m3", pad=80)
        wire(frame, "m2", inside, y, -bus, y)
        contact(frame, -bus, y, "m2", "m3", pad=80)
        plates[gate] = y

    # Join the rings: resistor to resistor, resistor to arrays, array to array
    inner_cell, outer_cell = placed[outer_gate + "_resistor"], placed[inner_gate + "_resistor"]
    bridge(frame, inner_cell, outer_cell, low + 1000, False)
    bridge(frame, outer_cell, placed[outer_gate], axis + 2000, False)
    bridge(frame, outer_cell, placed[inner_gate], axis - 2000, False)
    bridge(frame, placed[outer_gate], placed[inner_gate], left + 1500, True)
    return {"plates": plates, "gbias": pads[0], "placed": placed}


def draw_buffer(frame: Frame, parts: dict, core: dict, x: dict, path: str, plates: dict, edge: int) -> dict:
    """One buffer in its frame, left of the axis: its pair across y = 0, one load above and one below,
    the two output buses up and down beside the arrays, the inputs up to the top edge and the tail
    down to the core's mirror leg."""
    _, positive, negative, input_p, input_n, tail = PATHS[path]
    pair, load = parts[f"pair_{path}"], parts["load"]
    middle = -x["column"] - (x["column_outer"] - x["column"]) // 2
    pins = {}

    # Place the pair across y = 0 and its loads above and below, their pads facing it
    pair_cell = place(frame, pair, f"xpair_{path}", middle - pair.width // 2, -pair.height // 2)
    y_load = pair.height // 2 + COLUMN_GAP
    load_p = place(frame, load, f"xload_{positive}", middle - load.width // 2, y_load)
    load_n = place(frame, load, f"xload_{negative}", middle - load.width // 2, -y_load - load.height, "v")

    # Run both output buses over the same span beside the arrays
    reach = max(abs(y) for y in plates.values())
    for bus in (x["bus_p"], x["bus_n"]):
        wire(frame, "m3", -bus, -reach, -bus, reach)

    # Join each output: the pair's drain strap and its load's lower end, out to its bus on metal 4
    for net, strap, cell, sign, bus in ((positive, "db", load_p, 1, x["bus_p"]), (negative, "da", load_n, -1, x["bus_n"])):
        y = sign * OUTPUT_OFFSET
        wire(frame, "m4", drop(frame, pair_cell.pin(strap), y), y, -bus, y)
        contact(frame, -bus, y, "m3", "m4", pad=80)
        x_pad, y_pad = centre(cell.pin("b"))
        contact(frame, x_pad, y_pad, "m1", "m4")
        wire(frame, "m4", x_pad, y_pad, -bus, y_pad)
        contact(frame, -bus, y_pad, "m3", "m4", pad=80)

        # Feed the load's upper end from the supply riser
        x_pad, y_pad = centre(cell.pin("a"))
        contact(frame, x_pad, y_pad, "m1", "m4")
        wire(frame, "m4", x_pad, y_pad, -x["supply"], y_pad)
        contact(frame, -x["supply"], y_pad, "m4", "m5")
    wire(frame, "m5", -x["supply"], core["tracks"]["vdd"], -x["supply"], core["top"] + BIAS_LEVELS["vdd"])

    # Take the inputs up between the pair and its upper load, out beside the column and up to the top edge
    for index, (port, net, track) in enumerate((("ga", input_p, x["inputs"]["p"]), ("gb", input_n, x["inputs"]["n"]))):
        y = pair.height // 2 + 150 + index * JOG_PITCH
        x_strap = drop(frame, pair_cell.pin(port), y)
        wire(frame, "m4", x_strap, y, -track, y)
        contact(frame, -track, y, "m3", "m4", pad=80)
        wire(frame, "m3", -track, y, -track, edge)
        pins[net] = Pin("m3", (-track - 40, edge - 200, -track + 40, edge))

    # Bring the tail current from the core's mirror leg to the pair's sources
    y = -pair.height // 2 - TAIL_JOG
    y_track = core["tracks"]["tail"]
    x_source = drop(frame, pair_cell.pin("s"), y)
    wire(frame, "m4", x_source, y, -x["tail"], y)
    contact(frame, -x["tail"], y, "m3", "m4", pad=80)
    wire(frame, "m3", -x["tail"], y, -x["tail"], y_track)
    contact(frame, -x["tail"], y_track, "m3", "m4", pad=80)
    wire(frame, "m4", -x["tail"], y_track, -x["edge"] + core_layout.PIN_LENGTH, y_track)

    # Join the rings: the loads to the pair, clear of the loads' pads
    x_join = load_p.outline[0] + 400
    bridge(frame, pair_cell, load_p, x_join, True)
    bridge(frame, pair_cell, load_n, x_join, True)
    return {"pins": pins, "pair": pair_cell, "loads": (load_p, load_n)}


def wire_follower(layout: Layout, placed: dict, levels: dict) -> dict:
    """Wire the gate bias follower; returns the x of its contacts on the gbias and ibias tracks."""
    tail, amplifier, load = placed["follower_tail"], placed["follower_input"], placed["follower_load"]
    reach = {"gbias": [], "ibias": []}

    # Take the inputs and the output down to their tracks
    for cell, port, net in ((amplifier, "ga", "ibias"), (amplifier, "gb", "gbias"), (amplifier, "db", "gbias"),
                            (load, "db", "gbias")):
        x = strap_to(layout, cell.pin(port), levels[net])
        contact(layout, x, levels[net], "m2", "m3", pad=80)
        reach[net].append(x)

    # Join the load's gates and diode to the input pair's drain above the cells
    above = max(amplifier.outline[3], load.outline[3]) + 300
    xs = [rise_to(layout, load.pin(port), above) for port in ("ga", "gb", "da")]
    xs.append(rise_to(layout, amplifier.pin("da"), above))
    wire(layout, "m2", min(xs), above, max(xs), above)

    # Join the input pair's sources to the tail resistor, whose pads face up
    level = above + 300
    x_source = rise_to(layout, amplifier.pin("s"), level)
    x_tail, y_pad = centre(tail.pin("a"))
    contact(layout, x_tail, y_pad, "m1", "m3")
    wire(layout, "m3", x_tail, y_pad, x_tail, level)
    contact(layout, x_tail, level, "m2", "m3", pad=80)
    wire(layout, "m2", x_tail, level, x_source, level)

    # Tie the tail resistor's far end to its ring
    x_ground, y_ground = centre(tail.pin("b"))
    layout.paint("m1", x_ground - 100, y_ground, x_ground + 100, tail.outline[3] - 40)

    # Feed the load's sources and its n-well ring from the supply track below
    level = above + 600
    x_source = rise_to(layout, load.pin("s"), level)
    ring = load.pin("vdd")
    x_ring = centre(ring)[0]
    contact(layout, x_ring, level, "m1", "m2")
    layout.paint("m1", ring.box[0], ring.box[3] - 100, ring.box[2], level + 30)
    wire(layout, "m2", x_ring, level, x_source, level)
    strap_to(layout, load.pin("s"), levels["vdd"])
    contact(layout, x_source, levels["vdd"], "m3", "m5", pad=80)
    return reach


def rise_to(layout: Layout, pin: Pin, y: int) -> int:
    """Take a strap up or down to a metal 2 track at height y."""
    x = strap_to(layout, pin, y)
    contact(layout, x, y, "m2", "m3", pad=80)
    return x


def draw_bias(layout: Layout, parts: dict, core: dict, x: dict, gbias: list, edge_left: int) -> dict:
    """The replica, the follower and the bias bypass in a row above the core, and the top channel's
    supply, gbias and ibias tracks that join the two halves."""
    levels = {net: core["top"] + offset for net, offset in BIAS_LEVELS.items()}
    low = core["top"] + PARTS_LEVEL
    placed = {}

    # Place the row: the bias bypass over the left half, then the replica, the follower's tail and input
    # pair, which stands over the right half's resistors, and its p-channel load
    input_left = x["inner"] - PART_GAP
    tail_left = input_left - PART_GAP - parts["follower_tail"].width
    replica_left = tail_left - PART_GAP - parts["replica"].width
    bypass_left = replica_left - PART_GAP - parts["bias_bypass"].width
    placed["bias_bypass"] = place(layout, parts["bias_bypass"], "xbias_bypass", bypass_left, low)
    placed["replica"] = place(layout, parts["replica"], "xreplica", replica_left, low)
    placed["follower_tail"] = place(layout, parts["follower_tail"], "xfollower_tail", tail_left, low, "v")
    placed["follower_input"] = place(layout, parts["follower_input"], "xfollower_input", input_left, low)
    load_left = placed["follower_input"].outline[2] + WELL_GAP
    placed["follower_load"] = place(layout, parts["follower_load"], "xfollower_load", load_left, low)
    reach = wire_follower(layout, placed, levels)

    # Gather the bias bypass's tops on a bar under it and take them down to the gbias track
    cap = placed["bias_bypass"]
    xs = [centre(cap.pin(net))[0] for net in ("t1", "t2")]
    bar = cap.outline[1] + 362
    layout.paint("m5", min(xs) - 160, bar - 160, max(xs) + 160, bar + 160)
    for x_top in xs:
        wire(layout, "m5", x_top, levels["gbias"], x_top, bar)
        contact(layout, x_top, levels["gbias"], "m2", "m5")
    ring, plates = cap.pin("vss"), cap.pin("b")
    x_ring, y_plate = centre(ring)[0], centre(plates)[1]
    contact(layout, x_ring, y_plate, "m1", "m2")
    contact(layout, plates.box[0] + 60, y_plate, "m2", "m3", pad=80)
    wire(layout, "m2", x_ring, y_plate, plates.box[0] + 60, y_plate)

    # Join the replica: its upper end to the ibias track, its lower end down the iref riser beside the core
    x_ibias, y_pad = centre(placed["replica"].pin("a"))
    contact(layout, x_ibias, y_pad, "m1", "m3")
    wire(layout, "m3", x_ibias, y_pad, x_ibias, levels["ibias"])
    contact(layout, x_ibias, levels["ibias"], "m2", "m3", pad=80)
    x_iref, y_pad = centre(placed["replica"].pin("b"))
    contact(layout, x_iref, y_pad, "m1", "m3")
    y_link = low - LINK
    wire(layout, "m3", x_iref, y_pad, x_iref, y_link)
    contact(layout, x_iref, y_link, "m3", "m4", pad=80)
    wire(layout, "m4", -x["iref"], y_link, x_iref, y_link)
    contact(layout, -x["iref"], y_link, "m3", "m4", pad=80)
    y_track = core["tracks"]["iref"]
    wire(layout, "m3", -x["iref"], y_track, -x["iref"], y_link)
    contact(layout, -x["iref"], y_track, "m3", "m4", pad=80)
    wire(layout, "m4", -x["iref"], y_track, -x["edge"] + core_layout.PIN_LENGTH, y_track)

    # Run the top channel's tracks: gbias between the halves' tracks, ibias from the left edge, the supply across
    ends = gbias + reach["gbias"] + xs
    wire(layout, "m2", min(ends), levels["gbias"], max(ends), levels["gbias"])
    wire(layout, "m2", edge_left, levels["ibias"], max(reach["ibias"] + [x_ibias]), levels["ibias"])
    wire(layout, "m5", -x["supply"], levels["vdd"], x["supply"], levels["vdd"])

    # Join the rings along the row; the p-channel load sits in its own n-well ring at vdd
    row = [placed[key] for key in ("bias_bypass", "replica", "follower_tail", "follower_input")]
    for first, second in zip(row, row[1:]):
        bridge(layout, first, second, low + 1000, False)
    return {"placed": placed, "levels": levels, "top": max(cell.outline[3] for cell in placed.values())}


def join_rings(layout: Layout, parts: dict, x: dict, core: dict, quadrants: dict, bias: dict):
    """Join the rings into one ground: each buffer column to its arrays, each path's two rows, and both
    paths up to the bias row, which joins them above the core."""

    # Join each buffer column to the arrays across the output buses
    for sx, sy in (turn for _, turn in QUADRANTS.values()):
        y = core["axis"] + COLUMN_JOIN
        Frame(layout, sx, sy).paint("m1", -x["column"] - 70, y - 100, -x["arrays"] - parts["coupling"].width + 70, y + 100)

    # Join each path's two rows between the inner resistors
    for key, gate, sx in (("i_a", "dap", 1), ("q_a", "tap", -1)):
        resistor = quadrants[key]["placed"][gate + "_resistor"]
        x_join = resistor.outline[0] + 300
        Frame(layout, sx, 1).paint("m1", x_join - 100, -resistor.outline[1] - 70, x_join + 100, resistor.outline[1] + 70)

    # Join each path's upper inner resistor to the bias part above it
    for key, gate, sx, part in (("i_a", "dap", 1, "bias_bypass"), ("q_a", "tap", -1, "follower_input")):
        x0, _, _, top = Frame(layout, sx, 1).box(quadrants[key]["placed"][gate + "_resistor"].outline)
        above = bias[part]
        x_join = max(x0, above.outline[0]) + 300
        layout.paint("m1", x_join - 100, top - 70, x_join + 100, above.outline[1] + 70)


def draw(size: DriveSize = DRIVE, name: str = "drive") -> floorplan.Drawn:
    """The drive around the core: the I path left of the axis and the Q path, its mirror image, right of it,
    each buffer between its two columns of coupling arrays; the bias parts above the core."""
    parts = drawn_parts(size)
    layout = Layout(name)
    core = core_geometry()
    x = columns(parts, core)
    pins = {}

    # Draw the four quadrants, each gate's array and resistor level with its pair
    quadrants = {key: draw_quadrant(Frame(layout, *turn), parts, core, x, gates) for key, (gates, turn) in QUADRANTS.items()}

    # Draw the bias row and find the top edge
    edge_left = -x["supply"] - EDGE_MARGIN
    bias = draw_bias(layout, parts, core, x, [-x["gbias"], x["gbias"]], edge_left)
    edge = bias["top"] + EDGE_MARGIN

    # Run each gbias track from the lower resistors' pads up to the top channel
    low = min(found["gbias"] for found in quadrants.values())
    for sx in (1, -1):
        wire(layout, "m3", -sx * x["gbias"], -low, -sx * x["gbias"], bias["levels"]["gbias"])
        contact(layout, -sx * x["gbias"], bias["levels"]["gbias"], "m2", "m3", pad=80)

    # Draw both buffers, each between its quadrants' arrays
    buffers = {}
    for path, (sx, *_) in PATHS.items():
        plates = {}
        for key in (f"{path}_a", f"{path}_b"):
            for gate, y in quadrants[key]["plates"].items():
                plates[gate] = y * QUADRANTS[key][1][1]
        buffers[path] = draw_buffer(Frame(layout, sx, 1), parts, core, x, path, plates, edge)
        for net, pin in buffers[path]["pins"].items():
            pins[net] = [Frame(layout, sx, 1).pin(pin)]

    join_rings(layout, parts, x, core, quadrants, bias["placed"])

    # Take the gates, the tails, the reference current and the supply from where the core meets them
    for gate in TWIN:
        pins[gate] = [core["gates"][gate]]
    for net in ("tail_i", "tail_q", "iref"):
        pins[net] = [core["bias"][net]]
    y_vdd = core["tracks"]["vdd"]
    pins["vdd"] = [Pin("m5", (-x["supply"] - 160, y_vdd - 160, -x["supply"] + 160, y_vdd + 160))]
    y_ibias = bias["levels"]["ibias"]
    pins["ibias"] = [Pin("m2", (edge_left, y_ibias - 30, edge_left + 400, y_ibias + 30))]
    ring = bias["placed"]["bias_bypass"].pin("vss")
    pins["vss"] = [Pin("m1", (ring.box[0], ring.box[1] + 200, ring.box[2], ring.box[1] + 2200))]

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    outline = (edge_left, core["tracks"]["iref"] - 400, -edge_left, edge)
    y = core["axis"] + core_layout.DRIVE_JOIN
    y_vdd = bias["levels"]["vdd"]
    landings = {"core": Pin("m1", (-x["inner"] - 70, y - 100, -x["inner"], y + 100)),
                "supply": Pin("m5", (-x["supply"] - 160, y_vdd - 160, -x["supply"] + 160, y_vdd + 160))}
    return floorplan.Drawn(layout, {port: pins[port] for port in PORTS}, outline, landings)
