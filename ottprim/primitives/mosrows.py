# Rows of matched MOS units

from dataclasses import dataclass, field

from ..kit import units
from ..magic import Layout
from . import rings

# Geometry of one two-finger unit from Magic's generator, in 5 nm units
CONTACT_TO_GATE = 29          # half of the 0.29 um between gates not taken by the contact
STRIP_HALF = 23               # half width of the metal 1 strip on a contact column
PAD_LOW, PAD_HIGH = 32, 78    # gate contact pad beyond the diffusion edge

# The generator sets a p-channel gate contact 45 nm further from the diffusion
GATE_PADS = {"nfet_01v8": (PAD_LOW, PAD_HIGH), "pfet_01v8_lvt": (PAD_LOW + 9, PAD_HIGH + 9)}
PAD_HALF = 29
DIFF_MARGIN = 29              # diffusion beyond the outer contact column centre

# Own routing, in 5 nm units
TRACK = 60                    # metal 2 track width
VIA = 52                      # via 1 square
VIA2 = 60                     # via 2 square
UNIT_GAP = 100                # diffusion to diffusion between units
BUS_GAP = 70                  # metal 2 track to track
STRAP = 80                    # metal 3 strap width
STRAP_PITCH = 150
RING_CLEARANCE = 120          # device or wire to the ring's inner edge
GROUND = "vss"

# The kit's latch-up rules (LU.2, LU.3) want every source and drain within 15 um of a tap; a
# row too wide for the ring's sides to reach gets a tap strip between it and the next row
TAP_REACH = 2900
STRIP_CLEARANCE = 100         # tap strip to the gate pads and buses on either side

# A ground strap runs in metal 1 through the unit gap beside its source column. The generator's
# gate pad metal spans the poly to 20 nm inside its edge, so a strap on the column alone would
# pass the pads 50 nm from them.
M1_SPACE = 28                 # metal 1 to metal 1, the kit's 0.14 um
PAD_INSET = 4                 # gate pad metal inside the poly's edge
GROUND_OUTER = DIFF_MARGIN + UNIT_GAP + DIFF_MARGIN - VIA // 2 - M1_SPACE
STRIP_METAL = 182             # metal 1 and metal 2 across a tap strip, centred on its tap

# Devices that the rows can hold, each with the net of its body and ring
BODIES = {"nfet_01v8": "vss", "pfet_01v8_lvt": "vdd"}


@dataclass(frozen=True)
class Unit:
    """One unit: its gate, its drain and its source.

    A two-finger unit has its drain in the middle column and its sources outside; a one-finger
    unit has its source on the left and its drain on the right.
    """

    gate: str
    drain: str
    source: str


@dataclass(frozen=True)
class Finger:
    """W and L of one finger in um."""

    w: float
    l: float

    def __post_init__(self):
        if self.w < 2.0:
            raise ValueError(f"finger width {self.w} um is below 2 um, too narrow for the tracks")
        # Below 0.25 um Magic's generator alternates the gate contacts between the ends
        if self.l < 0.25:
            raise ValueError(f"finger length {self.l} um is below 0.25 um, where the gate contacts no longer sit at both ends")
        units(self.w), units(self.l)


def via(layout: Layout, kind: str, x: int, y: int):
    # Drop a square via with pads on both metals
    if kind == "via1":
        half = VIA // 2
        layout.paint("m1", x - half, y - half - 8, x + half, y + half + 8)
        layout.paint("m2", x - half - 8, y - half, x + half + 8, y + half)
    else:
        half = VIA2 // 2
        layout.paint("m2", x - half - 8, y - half, x + half + 8, y + half)
        layout.paint("m3", x - half - 10, y - half - 10, x + half + 10, y + half + 10)
    layout.paint(kind, x - half, y - half, x + half, y + half)


def ordered(names):
    # Keep the first appearance of each name
    return list(dict.fromkeys(names))


def check_room(finger: Finger, rows: list):
    """Refuse rows whose source and drain nets do not all fit as tracks across one finger."""
    width = units(finger.w)
    for row in rows:
        count = len(ordered(name for unit in row for name in (unit.drain, unit.source)))
        if width // (count + 1) < TRACK + BUS_GAP // 2:
            raise ValueError(f"a {finger.w} um finger has no room for {count} tracks")


@dataclass
class Placed:
    """Where the rows put their nets, for the cell that labels or extends them."""

    straps: dict
    strap_low: int
    strap_high: int
    spare: tuple
    outline: tuple
    ground_straps: list = field(default_factory=list)    # box of each ground strap
    strips: list = field(default_factory=list)           # lower edge of each tap strip


def swapped(unit: Unit, swap: dict) -> Unit:
    return Unit(swap.get(unit.gate, unit.gate), swap.get(unit.drain, unit.drain), swap.get(unit.source, unit.source))


def strap_order(nets: list, swap: dict, gates: set) -> list:
    """Straps of two swapped sides mirror each other about the middle: gates outermost, shared nets in the centre."""
    sides = [net for net in nets if swap.get(net, net) != net]
    first = []
    for net in sides:
        if net not in first and swap[net] not in first:
            first.append(net)
    left = sorted(first, key=lambda net: 0 if net in gates else 1)
    centre = [net for net in nets if swap.get(net, net) == net]
    return left + centre + [swap[net] for net in reversed(left)]


def draw(layout: Layout, finger: Finger, rows: list, spare_height: int = 0, swap: dict | None = None,
         channels: list | None = None, straps: list | None = None, device: str = "nfet_01v8",
         fingers: int = 2, ground_straps: bool = False) -> Placed:
    """Draw rows of units with a one-finger dummy at each end, strap every net but ground, and ring it all.

    A spare band of the given height is kept free above the rows, inside the ring, and the
    straps run through it. With a swap of net names, two rows are drawn as mirror images about
    the line between them, the upper row carrying the swapped nets, so that each net and its
    twin see the same wiring; the straps then mirror each other about the middle. Channels
    give each row's track order from the bottom and straps the strap order from the left, in
    place of the order in which the nets first appear. A p-channel device sits in an n-well
    whose n-tap ring takes the ring's place, tied to vdd; the well reaches past the outline.
    Each unit has one or two fingers. With ground straps, every source column on the body net
    runs in metal 1 to the ring below the first row and to each tap strip beside its row, and
    the strips carry metal 1 and metal 2 from ring side to ring side, so that the rows' ground
    current returns along many parallel paths.
    """
    if device not in BODIES:
        raise ValueError(f"mosrows draws {', '.join(BODIES)}, not {device}")
    if fingers not in (1, 2):
        raise ValueError(f"mosrows draws units of one or two fingers, not {fingers}")
    body = BODIES[device]
    pad_low, pad_high = GATE_PADS[device]
    width, length = units(finger.w), units(finger.l)
    half = width // 2
    pitch = length + 2 * CONTACT_TO_GATE
    outer = fingers * pitch // 2          # unit centre to its outer contact column
    offset = (fingers - 1) * pitch // 2   # unit centre to its outer gate
    diff_half = outer + DIFF_MARGIN
    unit_pitch = 2 * diff_half + UNIT_GAP
    columns = max(len(row) for row in rows) + 2
    clearance = rings.TAP_WIDTH + RING_CLEARANCE

    # Assign tracks in each row
    check_room(finger, rows)
    if swap is not None and (len(rows) != 2 or spare_height or rows[1] != [swapped(unit, swap) for unit in rows[0]]):
        raise ValueError("mirrored rows need two rows, the second the first with its nets swapped, and no spare band")
    plans = []
    for index, row in enumerate(rows):
        channel = ordered(name for unit in row for name in (unit.drain, unit.source))
        if channels is not None:
            if sorted(channels[index]) != sorted(channel):
                raise ValueError(f"row {index + 1} track order {channels[index]} does not hold the row's nets {channel}")
            channel = list(channels[index])
        gates = ordered(unit.gate for unit in row)
        step = width // (len(channel) + 1)
        tracks = {net: -half + (index + 1) * step for index, net in enumerate(channel)}
        buses = {net: half + pad_high + (index + 1) * BUS_GAP + index * TRACK + TRACK // 2 for index, net in enumerate(gates)}
        plans.append((tracks, buses))
    if swap is not None:
        tracks, buses = plans[0]
        plans[1] = ({swap.get(net, net): -dy for net, dy in tracks.items()}, {swap.get(net, net): -dy for net, dy in buses.items()})
    heights = [width + pad_high + len(buses) * (BUS_GAP + TRACK) + 2 * BUS_GAP + pad_high for _, buses in plans]

    # Decide whether the ring's sides reach the middle of the rows, else strip the rows with taps
    row_right = clearance + columns * unit_pitch - UNIT_GAP
    first_edge = clearance + TRACK + pad_high
    strips = len(rows) > 1 and row_right // 2 > TAP_REACH and first_edge + width - rings.TAP_WIDTH > TAP_REACH
    if strips and swap is not None:
        raise ValueError("mirrored rows this wide and tall need tap strips, which mosrows draws only between plain rows")
    strip_height = rings.TAP_WIDTH + 2 * STRIP_CLEARANCE if strips else 0

    # Place the rows bottom up
    x_first = clearance + diff_half
    centres, y = [], first_edge
    for row_height in heights:
        centres.append(y + half)
        y += row_height + strip_height
    top = centres[-1] + half + pad_high + len(plans[-1][1]) * (BUS_GAP + TRACK) + TRACK // 2
    x_ring = row_right + RING_CLEARANCE + rings.TAP_WIDTH
    y_ring = top + spare_height + RING_CLEARANCE + rings.TAP_WIDTH

    # Draw a tap strip above the buses of every row but the last, joined to the ring in local interconnect
    strip_bottoms = []
    if strips:
        tap, contact = ("psd", "psc") if body == GROUND else ("nsd", "nsc")
        inner = rings.TAP_WIDTH + RING_CLEARANCE
        for centre, (_, buses) in zip(centres[:-1], plans[:-1]):
            y0 = centre + half + pad_high + len(buses) * (BUS_GAP + TRACK) + BUS_GAP + STRIP_CLEARANCE
            layout.paint(tap, inner, y0, x_ring - inner, y0 + rings.TAP_WIDTH)
            layout.paint(contact, inner + rings.CONTACT_INSET, y0 + rings.CONTACT_INSET, x_ring - inner - rings.CONTACT_INSET,
                         y0 + rings.CONTACT_INSET + rings.CONTACT_WIDTH)
            layout.paint("li", rings.LI_INSET, y0 + rings.LI_INSET, x_ring - rings.LI_INSET, y0 + rings.LI_INSET + rings.LI_WIDTH)
            strip_bottoms.append(y0)

            # Run metal 1 and metal 2 along the strip for the ground straps
            if ground_straps:
                low, high = y0 + (rings.TAP_WIDTH - STRIP_METAL) // 2, y0 + (rings.TAP_WIDTH + STRIP_METAL) // 2
                layout.paint("mcon", inner + rings.CONTACT_INSET, y0 + rings.CONTACT_INSET, x_ring - inner - rings.CONTACT_INSET,
                             y0 + rings.CONTACT_INSET + rings.CONTACT_WIDTH)
                for metal in ("m1", "m2"):
                    layout.paint(metal, rings.M1_INSET, low, x_ring - rings.M1_INSET, high)
                layout.paint("via1", inner, y0 + (rings.TAP_WIDTH - VIA) // 2, x_ring - inner, y0 + (rings.TAP_WIDTH + VIA) // 2)
        if y_ring - rings.TAP_WIDTH - (y0 + rings.TAP_WIDTH) > 2 * TAP_REACH:
            raise ValueError("the top row lies beyond the latch-up reach of its strip and the ring; shorten the spare band "
                             "or the fingers")

    # Mirror the upper row about the line above the lower row's buses
    if swap is not None:
        line = centres[0] + half + pad_high + len(plans[0][1]) * (BUS_GAP + TRACK) + BUS_GAP
        centres[1] = 2 * line - centres[0]
        y_ring = 2 * line

    # Place the straps near the middle
    nets = ordered(net for tracks, buses in plans for net in [*tracks, *buses] if net != body)
    if swap is not None:
        nets = strap_order(nets, swap, {net for _, buses in plans for net in buses})
    if straps is not None:
        if sorted(straps) != sorted(nets):
            raise ValueError(f"strap order {straps} does not hold the strapped nets {nets}")
        nets = list(straps)
    middle = x_first + (columns - 1) * unit_pitch // 2
    strap_x = {net: middle + round((index - (len(nets) - 1) / 2) * STRAP_PITCH) for index, net in enumerate(nets)}
    x_start = min([x_first + unit_pitch - outer - VIA] + [x - STRAP for x in strap_x.values()])
    x_end = max([x_first + (columns - 2) * unit_pitch + outer + VIA] + [x + STRAP for x in strap_x.values()])

    # Keep each ground strap clear of the gate pads, or of the pads' join on a short finger
    toward_gate = min(CONTACT_TO_GATE + PAD_INSET, length // 2) - M1_SPACE
    ground = []
    for index, ((tracks, buses), row, cy) in enumerate(zip(plans, rows, centres)):
        below = rings.M1_INSET if index == 0 else (strip_bottoms[index - 1] + rings.TAP_WIDTH // 2 if strips else cy)
        above = strip_bottoms[index] + rings.TAP_WIDTH // 2 if index < len(strip_bottoms) else cy
        for column, unit in enumerate([None, *row, None]):
            cx = x_first + column * unit_pitch
            if unit is None:
                # Draw each dummy as one finger, a unit gap from its neighbour, and tie it to the ring
                cx += offset if column == 0 else -offset
                layout.device(f"u{index}_{column}", device, cx, cy, w=finger.w, l=finger.l, nf=1, m=1,
                              guard=0, topc=1, botc=1, full_metal=1, viasrc=100, viadrn=100, viagate=100)
                layout.paint("m1", cx - pitch // 2 - STRIP_HALF, cy - half - pad_high, cx + pitch // 2 + STRIP_HALF,
                             cy + half + pad_high)
                if column == 0:
                    layout.paint("m1", rings.M1_INSET, cy - 40, cx, cy + 40)
                else:
                    layout.paint("m1", cx, cy - 40, x_ring - rings.M1_INSET, cy + 40)
                continue
            layout.device(f"u{index}_{column}", device, cx, cy, w=finger.w, l=finger.l, nf=fingers, m=1,
                          guard=0, topc=1, botc=1, full_metal=1, viasrc=100, viadrn=100, viagate=100)

            # Join the gate pads at each end and rise to the gate bus
            for low, high in ((half + pad_low, half + pad_high), (-half - pad_high, -half - pad_low)):
                layout.paint("m1", cx - offset - PAD_HALF, cy + low, cx + offset + PAD_HALF, cy + high)
            reach = buses[unit.gate]
            start = half + pad_low if reach > 0 else -half - pad_low
            layout.paint("m1", cx - VIA // 2, cy + min(start, reach), cx + VIA // 2, cy + max(start, reach))
            via(layout, "via1", cx, cy + reach)

            # Strap grounded sources to the ring below and the strips beside the row
            if ground_straps and unit.source == body and above > below:
                for source_x in ([cx - outer, cx + outer] if fingers == 2 else [cx - outer]):
                    x0, x1 = (source_x - GROUND_OUTER, source_x + toward_gate) if source_x < cx else (source_x - toward_gate, source_x + GROUND_OUTER)
                    layout.paint("m1", x0, below, x1, above)
                    ground.append((x0, below, x1, above))

            # Connect the drain and source columns
            if fingers == 2:
                via(layout, "via1", cx, cy + tracks[unit.drain])
                via(layout, "via1", cx - pitch, cy + tracks[unit.source])
                via(layout, "via1", cx + pitch, cy + tracks[unit.source])
            else:
                via(layout, "via1", cx + pitch // 2, cy + tracks[unit.drain])
                via(layout, "via1", cx - pitch // 2, cy + tracks[unit.source])

        # Run the metal 2 tracks, taking ground out to the ring
        for net, dy in {**tracks, **buses}.items():
            low, high = (rings.M1_INSET, x_ring - rings.M1_INSET) if net == body else (x_start, x_end)
            layout.paint("m2", low, cy + dy - TRACK // 2, high, cy + dy + TRACK // 2)
            if net == body:
                via(layout, "via1", rings.M1_INSET + rings.M1_WIDTH // 2, cy + dy)
                via(layout, "via1", x_ring - rings.M1_INSET - rings.M1_WIDTH // 2, cy + dy)

    # Join the rows with metal 3 straps
    strap_low = clearance
    strap_high = y_ring - rings.TAP_WIDTH - RING_CLEARANCE
    for net, x in strap_x.items():
        layout.paint("m3", x - STRAP // 2, strap_low, x + STRAP // 2, strap_high)
        for (tracks, buses), cy in zip(plans, centres):
            if net in tracks or net in buses:
                via(layout, "via2", x, cy + {**tracks, **buses}[net])

    # Close the guard ring around everything, in an n-well for p-channel rows
    if body == GROUND:
        rings.tap_ring(layout, 0, 0, x_ring, y_ring)
    else:
        margin = rings.WELL_MARGIN
        layout.paint("nwell", -margin, -margin, x_ring + margin, y_ring + margin)
        rings.tap_ring(layout, 0, 0, x_ring, y_ring, tap="nsd", contact="nsc")
    spare = (clearance, top, row_right, top + spare_height)
    return Placed(strap_x, strap_low, strap_high, spare, (0, 0, x_ring, y_ring), ground, strip_bottoms)


def label_straps(layout: Layout, placed: Placed, names: dict, body: str = GROUND):
    """Label the straps of the nets that are ports, and the body on the ring."""
    for net, port in names.items():
        x = placed.straps[net]
        layout.label(port, "m3", x - STRAP // 2, placed.strap_low, x + STRAP // 2, placed.strap_high)
    layout.label(body, "m1", rings.M1_INSET, rings.M1_INSET, rings.M1_INSET + rings.M1_WIDTH, placed.outline[3] // 2)
