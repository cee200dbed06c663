# Quadrupler drive layout

from ..magic import Layout, LayoutError
from . import core_layout, floorplan
from .core_layout import bridge, centre, drop, strap_to
from .floorplan import Pin, contact, label, place, wire
from .quadrupler import DRIVE, DriveSize, part_instances

# Ports in the schematic's order
PORTS = ("ip", "in", "qp", "qn", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn",
         "ibias", "iref", "tail_i", "tail_q", "vdd", "vss")

# Gates of the core and the buffer output behind each, lower row first, as templates/drive.spice.j2 wires them
COUPLING = {"i_p": ("dap", "tbp"), "i_n": ("dan", "tbn"), "q_p": ("dbp", "tap"), "q_n": ("dbn", "tan")}
BIAS_ORDER = ("dan", "dap", "tan", "tap")      # left group from the axis outwards; the right group mirrors it
# Rows of the metal 2 feeds under the bias resistors and of the metal 4 gate tracks above them,
# from the bottom; each pair of twin gates sits between ground shields, so that no gate runs
# beside another phase
FEED_ROWS = ("gbias", "ibias", "shield_0", "tap", "tan", "shield_1", "tbp", "tbn", "shield_2", "dap", "dan",
             "shield_3", "dbp", "dbn", "shield_4", "iref")
TRACK_ROWS = ("shield_0", "tap", "tan", "shield_1", "tbp", "tbn", "shield_2", "dap", "dan", "shield_3",
              "dbp", "dbn", "shield_4", "tail_i", "tail_q")
TWIN = {"tap": "tan", "tan": "tap", "tbp": "tbn", "tbn": "tbp", "dap": "dan", "dan": "dap", "dbp": "dbn", "dbn": "dbp"}

# Floorplan in 5 nm units
CENTRE_GAP = 1600             # half the gap between the inner arrays, where two risers run
COLUMN = 7144                 # buffer column between a path's two arrays
COLUMN_GAP = 400              # column contents to the arrays, and between the two loads
BIAS_INNER = 4300             # gate bias resistors start this far from the axis, clear of the gate straps
BIAS_GAP = 200
FEED_PITCH = 140              # metal 2 tracks under the gate bias resistors
GATE_PITCH = 480              # metal 4 gate tracks between the resistors and the arrays
GATE_TRACK = 300
RISER = 800                   # riser beside the array's inner edge
BAR_REACH = 600               # metal 5 bars beyond the arrays
FOLLOWER_GAP = 400            # between the replica and the follower's parts
WELL_GAP = 800                # the p-channel load's n-well reaches 220 nm past its outline
SUPPLY_REACH = 400            # the follower's supply riser right of the arrays


def drawn_parts(size: DriveSize) -> dict:
    # Draw each primitive once
    return {instance.name.removeprefix("drive_"): floorplan.primitive(instance) for instance in part_instances("drive", size)}


def core_pins() -> dict:
    # Take the core's top edge, where the drive's bottom edge sits
    core = core_layout.draw()
    top = core.outline[3]
    return {net: centre(pins[0])[0] for net, pins in core.pins.items() if pins[0].box[3] == top}


def wire_follower(layout: Layout, placed: dict, feeds: dict, supply: int, right_edge: int) -> dict:
    """Wire the gate bias follower; returns the x of its contacts on the gbias and ibias tracks and of its supply riser."""
    tail, amplifier, load = placed["follower_tail"], placed["follower_input"], placed["follower_load"]
    reach = {"gbias": [], "ibias": []}

    # Take the inputs and the output down to their tracks
    for cell, port, net in ((amplifier, "ga", "ibias"), (amplifier, "gb", "gbias"), (amplifier, "db", "gbias"),
                            (load, "db", "gbias")):
        x = drop_to(layout, cell.pin(port), feeds[net])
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

    # Feed the load's sources and its n-well ring from the supply, down a riser right of the arrays
    riser = right_edge + SUPPLY_REACH
    level = above + 600
    x_source = rise_to(layout, load.pin("s"), level)
    ring = load.pin("vdd")
    x_ring = centre(ring)[0]
    contact(layout, x_ring, level, "m1", "m2")
    layout.paint("m1", ring.box[0], ring.box[3] - 100, ring.box[2], level + 30)
    wire(layout, "m2", x_ring, level, riser, level)
    contact(layout, riser, level, "m2", "m3")
    wire(layout, "m3", riser, level, riser, supply)
    contact(layout, riser, supply, "m3", "m4", pad=80)
    reach["riser"] = riser
    return reach


def drop_to(layout: Layout, pin: Pin, y: int) -> int:
    """Take a strap down or up to a metal 2 track at height y."""
    x = strap_to(layout, pin, y)
    contact(layout, x, y, "m2", "m3", pad=80)
    return x


rise_to = drop_to


def draw(size: DriveSize = DRIVE, name: str = "drive") -> floorplan.Drawn:
    """The drive: the I path left of x = 0 and the Q path, its mirror image, to the right."""
    parts = drawn_parts(size)
    layout = Layout(name)
    targets = core_pins()
    pins = {}
    array, load, pair = parts["coupling"], parts["load"], parts["pair_i"]

    # Stack the bands from the bottom edge up
    feeds = {name: 300 + index * FEED_PITCH for index, name in enumerate(FEED_ROWS)}
    band_low = feeds["iref"] + 400
    band_high = band_low + max(parts["bias_bypass"].height, parts["bias_resistor"].height)
    tracks = {name: band_high + 1200 + index * GATE_PITCH for index, name in enumerate(TRACK_ROWS)}
    arrays_low = tracks["tail_q"] + 1000
    arrays_high = arrays_low + array.height
    bars = arrays_high + BAR_REACH
    supply = bars + 800
    edge = supply + 600

    # Place the arrays and buffer columns of both paths
    placed = {}
    for path, side in (("i", -1), ("q", 1)):
        inner = (-CENTRE_GAP - array.width, CENTRE_GAP)[side > 0]
        outer = (-CENTRE_GAP - 2 * array.width - COLUMN, CENTRE_GAP + array.width + COLUMN)[side > 0]
        column = (-CENTRE_GAP - array.width - COLUMN, CENTRE_GAP + array.width)[side > 0]
        placed[f"{path}_p"] = place(layout, array, f"xcoupling_{path}_p", inner, arrays_low, "N" if side < 0 else "h")
        placed[f"{path}_n"] = place(layout, array, f"xcoupling_{path}_n", outer, arrays_low, "h" if side < 0 else "N")

        # Centre the pair on the arrays' bottom-plate pins, its loads above it
        middle = column + COLUMN // 2
        level = centre(placed[f"{path}_p"].pin("b"))[1]
        turn = "N" if side < 0 else "h"
        placed[f"pair_{path}"] = place(layout, parts[f"pair_{path}"], f"xpair_{path}", middle - pair.width // 2,
                                       level - pair.height // 2, turn)
        loads_low = placed[f"pair_{path}"].outline[3] + 600
        near, far = (middle + COLUMN_GAP // 2, middle - COLUMN_GAP // 2 - load.width)
        placed[f"load_{path}_p"] = place(layout, load, f"xload_{path}_p", near if side < 0 else far, loads_low,
                                         "N" if side < 0 else "h")
        placed[f"load_{path}_n"] = place(layout, load, f"xload_{path}_n", far if side < 0 else near, loads_low,
                                         "h" if side < 0 else "N")
        placed[f"middle_{path}"] = middle

    # Place the gate bias resistors, four each side, clear of the straps
    resistor = parts["bias_resistor"]
    for side in (-1, 1):
        for index, gate in enumerate(BIAS_ORDER):
            net = gate if side < 0 else {"dan": "dbn", "dap": "dbp", "tan": "tbn", "tap": "tbp"}[gate]
            start = BIAS_INNER + index * (resistor.width + BIAS_GAP)
            x = -start - resistor.width if side < 0 else start
            placed[f"bias_{net}"] = place(layout, resistor, f"xbias_{net}", x, band_low, "N" if side < 0 else "h")

    # Place the bias bypass outside the left group and the replica outside the right group
    outermost = BIAS_INNER + 4 * (resistor.width + BIAS_GAP)
    bypass = parts["bias_bypass"]
    placed["bias_bypass"] = place(layout, bypass, "xbias_bypass", -outermost - 600 - bypass.width, band_low)
    placed["replica"] = place(layout, parts["replica"], "xreplica", outermost + 600, band_low)

    # Place the gate bias follower right of the replica: its tail, its input pair and its p-channel load
    x = placed["replica"].outline[2] + FOLLOWER_GAP
    placed["follower_tail"] = place(layout, parts["follower_tail"], "xfollower_tail", x, band_low, "v")
    x = placed["follower_tail"].outline[2] + FOLLOWER_GAP
    placed["follower_input"] = place(layout, parts["follower_input"], "xfollower_input", x, band_low)
    x = placed["follower_input"].outline[2] + WELL_GAP
    placed["follower_load"] = place(layout, parts["follower_load"], "xfollower_load", x, band_low)

    # Bring the core's gates, tails and reference up from the bottom edge
    order = ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn")
    for index, gate in enumerate(order):
        x = targets[gate]
        wire(layout, "m3", x, 0, x, max(tracks[gate] for gate in order))
        pins[gate] = [Pin("m3", (x - 40, 0, x + 40, 200))]
    for net in ("tail_i", "tail_q", "iref"):
        x = targets[net]
        pins[net] = [Pin("m3", (x - 40, 0, x + 40, 200))]

    # Feed each gate's bias resistor on its own metal 2 track, twins over the same span
    reach = {}
    for index, gate in enumerate(order):
        resistor_pin = placed[f"bias_{gate}"].pin("a")
        x, y = centre(resistor_pin)
        contact(layout, x, y, "m1", "m3")
        wire(layout, "m3", x, y, x, feeds[gate])
        contact(layout, x, feeds[gate], "m2", "m3", pad=80)
        contact(layout, targets[gate], feeds[gate], "m2", "m3", pad=80)
        reach[gate] = (x, targets[gate])
    for index, gate in enumerate(order):
        ends = [*reach[gate], *reach[TWIN[gate]]]
        wire(layout, "m2", min(ends), feeds[gate], max(ends), feeds[gate])

    # Join the resistors' far ends and the bypass on the gbias track, and the replica on the ibias track
    y = feeds["gbias"]
    ends = []
    for gate in order:
        x, y_pad = centre(placed[f"bias_{gate}"].pin("b"))
        contact(layout, x, y_pad, "m1", "m3")
        wire(layout, "m3", x, y_pad, x, y)
        contact(layout, x, y, "m2", "m3", pad=80)
        ends.append(x)
    x, y_pad = centre(placed["replica"].pin("a"))
    contact(layout, x, y_pad, "m1", "m3")
    wire(layout, "m3", x, y_pad, x, feeds["ibias"])
    contact(layout, x, feeds["ibias"], "m2", "m3", pad=80)

    # Gather the bypass's tops above it and bring them down beside it
    cap = placed["bias_bypass"]
    bar = cap.outline[3] + 300
    xs = []
    for net in ("t1", "t2"):
        x, y_pin = centre(cap.pin(net))
        wire(layout, "m5", x, y_pin, x, bar)
        xs.append(x)
    down = cap.outline[2] + 300
    wire(layout, "m5", min(xs), bar, down, bar)
    contact(layout, down, bar, "m3", "m5")
    wire(layout, "m3", down, bar, down, y)
    contact(layout, down, y, "m2", "m3", pad=80)
    left_edge = -CENTRE_GAP - 2 * array.width - COLUMN
    right_edge = -left_edge
    follower = wire_follower(layout, placed, feeds, supply, right_edge)
    wire(layout, "m2", down, y, max(ends + follower["gbias"]), y)
    wire(layout, "m2", left_edge, feeds["ibias"], max(follower["ibias"]), feeds["ibias"])
    pins["ibias"] = [Pin("m2", (left_edge, feeds["ibias"] - 30, left_edge + 400, feeds["ibias"] + 30))]

    # Tie the bypass's bottom plates to its ring
    ring, plates = cap.pin("vss"), cap.pin("b")
    x, y_plate = centre(ring)[0], centre(plates)[1]
    contact(layout, x, y_plate, "m1", "m2")
    contact(layout, plates.box[0] + 60, y_plate, "m2", "m3", pad=80)
    wire(layout, "m2", x, y_plate, plates.box[0] + 60, y_plate)

    # Take the reference current to the replica
    y = feeds["iref"]
    x, y_pad = centre(placed["replica"].pin("b"))
    contact(layout, x, y_pad, "m1", "m3")
    wire(layout, "m3", x, y_pad, x, y)
    contact(layout, x, y, "m2", "m3", pad=80)
    contact(layout, targets["iref"], y, "m2", "m3", pad=80)
    wire(layout, "m3", targets["iref"], 0, targets["iref"], y)
    wire(layout, "m2", targets["iref"], y, x, y)

    # Route each array's lower row down to its doubler gate and its upper row round to its top gate
    # Every drop and riser runs down to the lowest gate track, and twin gates' tracks span the same
    # width, so that a gate and its twin carry the same wiring whichever array feeds them.
    lowest = min(tracks[gate] for gate in order)
    spans = {}
    for output, (first, second) in COUPLING.items():
        cap = placed[output]
        inward = cap.outline[2] + RISER if output.startswith("i") else cap.outline[0] - RISER
        for net, row in ((first, ("t1", "t2")), (second, ("t3", "t4"))):
            y_track = tracks[net]
            xs = []
            if row[0] == "t1":
                for port in row:
                    x, y_pin = centre(cap.pin(port))
                    wire(layout, "m5", x, y_pin, x, lowest)
                    contact(layout, x, y_track, "m4", "m5")
                    xs.append(x)
            else:
                for port in row:
                    x, y_pin = centre(cap.pin(port))
                    wire(layout, "m5", x, y_pin, x, bars)
                    xs.append(x)
                wire(layout, "m5", min(xs + [inward]), bars, max(xs + [inward]), bars)
                wire(layout, "m5", inward, bars, inward, lowest)
                contact(layout, inward, y_track, "m4", "m5")
                xs = [inward]
            contact(layout, targets[net], y_track, "m3", "m4", pad=80)
            spans[net] = (min(xs + [targets[net]]), max(xs + [targets[net]]))
    for net, (low, high) in spans.items():
        twin = spans[TWIN[net]]
        wire(layout, "m4", min(low, twin[0]), tracks[net], max(high, twin[1]), tracks[net], GATE_TRACK)

    # Shield the twin pairs from each other with grounded tracks, tied to rings at both ends
    ends = (placed["i_n"].outline[0] + 41, placed["q_n"].outline[2] - 41)
    resistors_out = (placed["bias_tap"].outline[0] + 41, placed["bias_tbp"].outline[2] - 41)
    for name in TRACK_ROWS:
        if name.startswith("shield"):
            wire(layout, "m4", ends[0], tracks[name], ends[1], tracks[name], GATE_TRACK)
            for x in ends:
                contact(layout, x, tracks[name], "m1", "m4")
    for name in FEED_ROWS:
        if name.startswith("shield"):
            wire(layout, "m2", resistors_out[0], feeds[name], resistors_out[1], feeds[name])
            for x in resistors_out:
                contact(layout, x, feeds[name], "m1", "m2")
    for x in ends:
        layout.paint("m1", x - 29, tracks["shield_0"] - 200, x + 29, arrays_low + 100)
    for x in resistors_out:
        layout.paint("m1", x - 29, feeds["shield_0"] - 100, x + 29, band_low + 100)

    # Wire each buffer: outputs to the arrays' bottom plates and the loads, inputs up, tail down
    for path, side in (("i", -1), ("q", 1)):
        pair_cell = placed[f"pair_{path}"]
        middle = placed[f"middle_{path}"]
        for leg, strap in (("p", "db"), ("n", "da")):
            cap = placed[f"{path}_{leg}"]
            plates = cap.pin("b")
            y = centre(plates)[1]
            facing_left = plates.box[0] < centre(Pin("m1", cap.outline))[0]
            inside = plates.box[0] + 60 if facing_left else plates.box[2] - 60
            outside = cap.outline[0] - 300 if facing_left else cap.outline[2] + 300
            contact(layout, inside, y, "m2", "m3", pad=80)
            wire(layout, "m2", inside, y, outside, y)
            contact(layout, outside, y, "m2", "m4")
            x_strap = drop(layout, pair_cell.pin(strap), y)

            # Take the load's output pad down to the same bus
            load_pin = placed[f"load_{path}_{leg}"].pin("b")
            x_load, y_load = centre(load_pin)
            contact(layout, x_load, y_load, "m1", "m3")
            wire(layout, "m3", x_load, y_load, x_load, y)
            contact(layout, x_load, y, "m3", "m4", pad=80)
            wire(layout, "m4", min(outside, x_strap, x_load), y, max(outside, x_strap, x_load), y)

            # Feed the load from the supply bus
            x_supply, y_supply = centre(placed[f"load_{path}_{leg}"].pin("a"))
            contact(layout, x_supply, y_supply, "m1", "m3")
            wire(layout, "m3", x_supply, y_supply, x_supply, supply)
            contact(layout, x_supply, supply, "m3", "m4", pad=80)

        # Take the inputs up to the top edge
        for port, net in (("ga", f"{path}p"), ("gb", f"{path}n")):
            strap = pair_cell.pin(port)
            x = centre(strap)[0]
            strap_to(layout, strap, edge - 100)
            wire(layout, "m3", x, strap.box[3] - 100, x, edge)
            pins[net] = [Pin("m3", (x - 40, edge - 200, x + 40, edge))]

        # Bring the tail current from the core's mirror to the pair's sources
        tail = f"tail_{path}"
        y_track = tracks[tail]
        x_core = targets[tail]
        wire(layout, "m3", x_core, 0, x_core, y_track)
        contact(layout, x_core, y_track, "m3", "m4", pad=80)
        x_source = drop(layout, pair_cell.pin("s"), y_track)
        wire(layout, "m4", min(x_core, x_source), y_track, max(x_core, x_source), y_track)

    # Run the supply bus across the top, on to the follower's riser
    wire(layout, "m4", left_edge, supply, follower["riser"], supply, 200)
    pins["vdd"] = [Pin("m4", (left_edge, supply - 100, left_edge + 400, supply + 100))]

    # Join every ring into one ground
    cells = {key: value for key, value in placed.items() if isinstance(value, floorplan.Placed)}
    for path in ("i", "q"):
        pair_cell = cells[f"pair_{path}"]
        for leg in ("p", "n"):
            load_cell = cells[f"load_{path}_{leg}"]
            bridge(layout, pair_cell, load_cell, centre(Pin("m1", pair_cell.outline))[0] + (400 if load_cell.outline[0] > pair_cell.outline[0] else -400), True)
            bridge(layout, load_cell, cells[f"{path}_{leg}"], load_cell.outline[1] + 3000, False)
    bridge(layout, cells["i_p"], cells["q_p"], arrays_low + array.height // 2, False)
    grounded = ("replica", "follower_tail", "follower_input")
    resistors = sorted((cell for key, cell in cells.items() if key.startswith("bias_") or key in grounded),
                       key=lambda cell: cell.outline[0])
    for first, second in zip(resistors, resistors[1:]):
        if first.outline[2] < 0 < second.outline[0]:
            continue
        bridge(layout, first, second, band_low + 2000, False)
    for key in ("bias_tap", "bias_tbp"):
        above = cells["i_p"] if key == "bias_tap" else cells["q_p"]
        bridge(layout, cells[key], above, centre(Pin("m1", cells[key].outline))[0], True)
    ring = cells["bias_bypass"].pin("vss")
    pins["vss"] = [Pin("m1", (ring.box[0], band_low + 200, ring.box[2], band_low + 2200))]

    # Label the ports in the schematic's order
    for port in PORTS:
        if port not in pins:
            raise LayoutError(f"{name}: port {port} is not drawn")
        label(layout, port, pins[port][0])
    outline = (left_edge, 0, follower["riser"] + SUPPLY_REACH, edge)
    landings = {"bottom": floorplan.ring_side(cells["bias_bypass"], "bottom"), "top": floorplan.ring_side(cells["i_p"], "top")}
    return floorplan.Drawn(layout, {port: pins[port] for port in PORTS}, outline, landings)
