# Matched res_high_po array

from dataclasses import dataclass

from ..kit import units
from ..magic import Layout
from . import rings

# Widths with a model of their own in the kit, in um
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# The kit allows 0.5 um, but the generator draws the body 0.16 um shorter than l,
# and a body under 0.35 um breaks P+ poly.1a
MIN_LENGTH = 0.51
CONNECTIONS = ("series", "parallel")

# Geometry of one unit from Magic's generator, in 5 nm units
BODY_TRIM = 16                # the generator draws the body 0.08 um short at each end
END_LENGTH = 432              # contact poly beyond each end of the body
PAD_LOW, PAD_HIGH = 17, 414   # metal 1 pad above the body's end
PAD_INSET = 16                # pad edge inside the poly edge

# Own routing, in 5 nm units
UNIT_GAP = 96                 # poly to poly between units
RING_CLEARANCE = 120          # poly or wire to the ring's inner edge
TIE = 80                      # metal 1 tie from a dummy to the ring


@dataclass(frozen=True)
class ResArraySize:
    """Width and length of one unit in um, the number of active units and how they are joined."""

    w: float
    l: float
    units: int
    connection: str = "series"

    def __post_init__(self):
        if self.w not in WIDTHS:
            known = ", ".join(f"{width}" for width in WIDTHS)
            raise ValueError(f"res_array width {self.w} um has no res_high_po model in the kit; widths are {known} um")
        if self.l < MIN_LENGTH:
            raise ValueError(f"res_array length {self.l} um is below the res_high_po minimum of {MIN_LENGTH} um")
        if units(self.l) % 2:
            raise ValueError(f"res_array length {self.l} um is not on the 10 nm grid that centres the unit")
        if not isinstance(self.units, int) or self.units < 2:
            raise ValueError(f"res_array needs at least 2 active units, not {self.units}")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"res_array connection {self.connection!r} is neither 'series' nor 'parallel'")

    @property
    def model(self) -> str:
        return "sky130_fd_pr__res_high_po_" + f"{self.w:.2f}".replace(".", "p")

    @property
    def kind(self) -> str:
        return self.model.removeprefix("sky130_fd_pr__")


def inner_nets(size: ResArraySize) -> list[str]:
    """Names of the junctions between series units, n1 to n(units - 1); none in parallel."""
    if size.connection == "parallel":
        return []
    return [f"n{index}" for index in range(1, size.units)]


def geometry(size: ResArraySize) -> dict:
    # Derive pitches from the unit size
    width = units(size.w)
    body_half = (units(size.l) - 2 * BODY_TRIM) // 2
    return dict(half=width // 2, pitch=width + UNIT_GAP, body_half=body_half,
                device_half=body_half + END_LENGTH, pad_half=width // 2 - PAD_INSET)


def name_net(layout: Layout, text: str, layer: str, x0: int, y0: int, x1: int, y1: int):
    # Label an inner net without making it a port
    layout.paint(layer, x0, y0, x1, y1)
    layout.lines.append(f"box {x0} {y0} {x1} {y1}; label {text} c {layer}")


def draw(layout: Layout, size: ResArraySize, origin=(0, 0)) -> dict:
    """Draw the row into a layout; return the pad box of every terminal and the outline."""
    g = geometry(size)
    columns = size.units + 2
    ox, oy = origin
    clearance = rings.TAP_WIDTH + RING_CLEARANCE
    x_first = ox + clearance + g["half"]
    cy = oy + clearance + g["device_half"]
    x_ring = ox + 2 * clearance + columns * g["pitch"] - UNIT_GAP
    y_ring = cy + g["device_half"] + clearance

    # Place the units and their dummies
    pads = {"top": [], "bottom": []}
    for column in range(columns):
        cx = x_first + column * g["pitch"]
        dummy = column in (0, columns - 1)
        instance = f"d{column}" if dummy else f"r{column}"
        layout.device(instance, size.kind, cx, cy, w=size.w, l=size.l, m=1, nx=1, guard=0)
        x0, x1 = cx - g["pad_half"], cx + g["pad_half"]
        pads["top"].append((x0, cy + g["body_half"] + PAD_LOW, x1, cy + g["body_half"] + PAD_HIGH))
        pads["bottom"].append((x0, cy - g["body_half"] - PAD_HIGH, x1, cy - g["body_half"] - PAD_LOW))

        # Tie both ends of a dummy to the ring
        if dummy:
            for side in ("top", "bottom"):
                y = (pads[side][-1][1] + pads[side][-1][3]) // 2
                if column == 0:
                    layout.paint("m1", ox + rings.M1_INSET, y - TIE // 2, x1, y + TIE // 2)
                else:
                    layout.paint("m1", x0, y - TIE // 2, x_ring - rings.M1_INSET, y + TIE // 2)

    # Join the active units
    active = {side: boxes[1:-1] for side, boxes in pads.items()}
    nets = inner_nets(size)
    if size.connection == "parallel":
        for side in ("top", "bottom"):
            first, last = active[side][0], active[side][-1]
            layout.paint("m1", first[0], first[1], last[2], last[3])
    else:
        for index, net in enumerate(nets):
            side = "top" if index % 2 == 0 else "bottom"
            left, right = active[side][index], active[side][index + 1]
            name_net(layout, net, "m1", left[0], left[1], right[2], right[3])

    # Close the guard ring around everything
    rings.tap_ring(layout, ox, oy, x_ring, y_ring)
    return dict(pads=active, outline=(ox, oy, x_ring, y_ring))


def ports(size: ResArraySize, pads: dict) -> dict:
    """Pad box of ports a and b: the free ends of the chain, or the whole top and bottom bars."""
    if size.connection == "parallel":
        bars = {}
        for net, side in (("a", "top"), ("b", "bottom")):
            first, last = pads[side][0], pads[side][-1]
            bars[net] = (first[0], first[1], last[2], last[3])
        return bars
    last_side = "bottom" if size.units % 2 == 0 else "top"
    return {"a": pads["bottom"][0], "b": pads[last_side][-1]}


def res_array_cell(size: ResArraySize, name: str = "res_array", kit: str = "sky130") -> Layout:
    """The res_array cell with a, b and vss labelled on metal 1."""
    layout = Layout(name, kit)
    placed = draw(layout, size)
    for net, box in ports(size, placed["pads"]).items():
        layout.label(net, "m1", *box)
    layout.label("vss", "m1", rings.M1_INSET, rings.M1_INSET, rings.M1_INSET + rings.M1_WIDTH, placed["outline"][3] // 2)
    return layout
