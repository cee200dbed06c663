# Common-centroid nfet pair

from dataclasses import dataclass

from ..kit import units
from ..magic import Layout
from . import rings

# Geometry of one two-finger unit from Magic's generator, in 5 nm units
CONTACT_TO_GATE = 29          # half of the 0.29 um between gates not taken by the contact
STRIP_HALF = 23               # half width of the metal 1 strip on a contact column
PAD_LOW, PAD_HIGH = 32, 78    # gate contact pad above the diffusion edge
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
NETS = ("ga", "gb", "da", "db", "s")


@dataclass(frozen=True)
class PairSize:
    """W and L of one finger in um, and the number of two-finger units per device."""

    w: float
    l: float
    units: int

    def __post_init__(self):
        if self.w < 2.0:
            raise ValueError(f"nfet_pair finger width {self.w} um is below 2 um, too narrow for three tracks")
        if self.l < 0.15:
            raise ValueError(f"nfet_pair length {self.l} um is below the nfet_01v8 minimum of 0.15 um")
        if not isinstance(self.units, int) or self.units < 2 or self.units % 2:
            raise ValueError(f"nfet_pair needs an even number of units per device, not {self.units}")
        units(self.w), units(self.l)

    @property
    def gate_area_um2(self) -> float:
        return 2 * self.w * self.l * self.units


def pattern(count: int) -> list[str]:
    """Two rows of A and B in an ABBA order, the second row the complement of the first."""
    first = ["A" if index % 4 in (0, 3) else "B" for index in range(count)]
    second = ["B" if name == "A" else "A" for name in first]
    return [first, second]


def geometry(size: PairSize) -> dict:
    # Derive pitches from the finger size
    width, length = units(size.w), units(size.l)
    pitch = length + 2 * CONTACT_TO_GATE
    diff_half = pitch + DIFF_MARGIN
    unit_pitch = 2 * diff_half + UNIT_GAP
    row_top = width // 2 + PAD_HIGH + 2 * (BUS_GAP + TRACK)
    row_pitch = width + PAD_HIGH + 2 * (BUS_GAP + TRACK) + 2 * BUS_GAP
    return dict(width=width, length=length, pitch=pitch, diff_half=diff_half,
                unit_pitch=unit_pitch, row_top=row_top, row_pitch=row_pitch)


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


def draw(layout: Layout, size: PairSize, origin=(0, 0), ring: bool = True) -> dict:
    """Draw the pair into a layout; return the strap x of each net and the outline."""
    g = geometry(size)
    rows = pattern(size.units)
    columns = size.units + 2
    ox, oy = origin
    clearance = rings.TAP_WIDTH + RING_CLEARANCE
    x_first = ox + clearance + g["diff_half"]
    y_first = oy + clearance + g["width"] // 2 + TRACK
    half = g["width"] // 2
    track_y = {"da": -half // 2, "s": 0, "db": half // 2}
    bus_y = {"ga": half + PAD_HIGH + BUS_GAP + TRACK // 2,
             "gb": half + PAD_HIGH + 2 * BUS_GAP + TRACK + TRACK // 2}

    # Place the units and their dummies
    for row, names in enumerate(rows):
        cy = y_first + row * g["row_pitch"]
        for column, name in enumerate(["D"] + names + ["D"]):
            cx = x_first + column * g["unit_pitch"]
            instance = f"{name.lower()}{row}_{column}"
            layout.device(instance, "nfet_01v8", cx, cy, w=size.w, l=size.l, nf=2, m=1, guard=0,
                          topc=1, botc=1, full_metal=1, viasrc=100, viadrn=100, viagate=100)
            if name == "D":
                # Tie the dummy's gate, drain and sources to the ring
                layout.paint("m1", cx - g["pitch"] - STRIP_HALF, cy - half - PAD_HIGH, cx + g["pitch"] + STRIP_HALF, cy + half + PAD_HIGH)
                if column == 0:
                    layout.paint("m1", ox + rings.M1_INSET, cy - 40, cx, cy + 40)
                else:
                    far = ox + clearance + columns * g["unit_pitch"] - UNIT_GAP + RING_CLEARANCE + rings.TAP_WIDTH
                    layout.paint("m1", cx, cy - 40, far - rings.M1_INSET, cy + 40)
                continue

            # Join the gate pads at each end and rise to the gate bus
            net = "g" + name.lower()
            for low, high in ((half + PAD_LOW, half + PAD_HIGH), (-half - PAD_HIGH, -half - PAD_LOW)):
                layout.paint("m1", cx - g["pitch"] // 2 - PAD_HALF, cy + low, cx + g["pitch"] // 2 + PAD_HALF, cy + high)
            layout.paint("m1", cx - VIA // 2, cy + half + PAD_LOW, cx + VIA // 2, cy + bus_y[net])
            via(layout, "via1", cx, cy + bus_y[net])

            # Connect the drain column and the two source columns
            via(layout, "via1", cx, cy + track_y["d" + name.lower()])
            via(layout, "via1", cx - g["pitch"], cy + track_y["s"])
            via(layout, "via1", cx + g["pitch"], cy + track_y["s"])

    # Run the metal 2 tracks along each row, under every strap
    middle = x_first + (columns - 1) * g["unit_pitch"] // 2
    strap_x = {net: middle + (index - 2) * STRAP_PITCH for index, net in enumerate(NETS)}
    x_start = min(x_first + g["unit_pitch"] - g["pitch"] - VIA, strap_x["ga"] - STRAP)
    x_end = max(x_first + size.units * g["unit_pitch"] + g["pitch"] + VIA, strap_x["s"] + STRAP)
    for row in range(2):
        cy = y_first + row * g["row_pitch"]
        for net, dy in {**track_y, **bus_y}.items():
            layout.paint("m2", x_start, cy + dy - TRACK // 2, x_end, cy + dy + TRACK // 2)

    # Join the rows with metal 3 straps near the middle
    straps = {}
    y_low = y_first + min(track_y["da"], 0) - TRACK
    y_high = y_first + g["row_pitch"] + bus_y["gb"] + TRACK
    for index, net in enumerate(NETS):
        x = straps[net] = strap_x[net]
        layout.paint("m3", x - STRAP // 2, y_low, x + STRAP // 2, y_high)
        for row in range(2):
            dy = {**track_y, **bus_y}[net]
            via(layout, "via2", x, y_first + row * g["row_pitch"] + dy)

    # Close the guard ring around everything
    x_ring = ox + clearance + columns * g["unit_pitch"] - UNIT_GAP + RING_CLEARANCE + rings.TAP_WIDTH
    y_ring = y_first + g["row_pitch"] + bus_y["gb"] + TRACK // 2 + RING_CLEARANCE + rings.TAP_WIDTH
    if ring:
        rings.tap_ring(layout, ox, oy, x_ring, y_ring)
    return dict(straps=straps, strap_y=(y_low, y_high), outline=(ox, oy, x_ring, y_ring))


def nfet_pair_cell(size: PairSize, name: str = "nfet_pair", kit: str = "sky130") -> Layout:
    """The nfet_pair cell with every port labelled on metal."""
    layout = Layout(name, kit)
    placed = draw(layout, size)
    y_low, y_high = placed["strap_y"]
    for net, x in placed["straps"].items():
        layout.label(net, "m3", x - STRAP // 2, y_low, x + STRAP // 2, y_high)
    layout.label("vss", "m1", rings.M1_INSET, rings.M1_INSET, rings.M1_INSET + rings.M1_WIDTH, placed["outline"][3] // 2)
    return layout
