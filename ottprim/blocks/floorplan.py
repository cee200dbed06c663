# Block floorplans from primitive cells

from dataclasses import dataclass, field

from ..magic import Layout, LayoutError
from ..primitives import cap_array, mirror, mosrows, nfet_pair, res_array, rings
from .instances import Instance

# Metal stack from the bottom, and the contact between each metal and the next
METALS = ("m1", "m2", "m3", "m4", "m5")
CONTACTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}

# Contact squares as Magic draws them (cut and least enclosure), and the pads around them,
# in 5 nm units; the metal 3 and metal 4 pads are large enough for the 0.24 um2 least area
CONTACT_SIZE = {"via1": 52, "via2": 60, "via3": 64, "via4": 236}
PAD = {"m1": (52, 68), "m2": (84, 60), "m3": (104, 104), "m4": (104, 104), "m5": (320, 320)}

# Least wire width of each metal, and the width of the block's own tracks
WIDTH = {"m1": 28, "m2": 28, "m3": 60, "m4": 60, "m5": 320}
TRACK = {"m2": 60, "m3": 80, "m4": 80, "m5": 320}

# Turns about the origin, as Magic's getcell applies them
TURNS = {"N": (1, 1), "h": (-1, 1), "v": (1, -1), "180": (-1, -1)}


@dataclass(frozen=True)
class Pin:
    layer: str
    box: tuple


@dataclass
class Drawn:
    """A drawn cell, the pins of its ports in its own coordinates and its outline.

    Landings are stretches of guard ring on its top and bottom sides, where the ground of a
    part above or below may join it.
    """

    layout: Layout
    pins: dict
    outline: tuple
    landings: dict = field(default_factory=dict)

    @property
    def width(self) -> int:
        return self.outline[2] - self.outline[0]

    @property
    def height(self) -> int:
        return self.outline[3] - self.outline[1]


@dataclass
class Placed:
    """One instance of a drawn cell in its parent."""

    drawn: Drawn
    name: str
    x: int
    y: int
    orientation: str = "N"

    def point(self, x: int, y: int) -> tuple:
        sx, sy = TURNS[self.orientation]
        return self.x + sx * x, self.y + sy * y

    def box(self, box: tuple) -> tuple:
        x0, y0 = self.point(box[0], box[1])
        x1, y1 = self.point(box[2], box[3])
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def pin(self, port: str, index: int = 0) -> Pin:
        if port not in self.drawn.pins:
            raise LayoutError(f"{self.name} has no port {port}; ports are {', '.join(self.drawn.pins)}")
        found = self.drawn.pins[port][index]
        return Pin(found.layer, self.box(found.box))

    def pins(self, port: str) -> list:
        return [self.pin(port, index) for index in range(len(self.drawn.pins[port]))]

    @property
    def outline(self) -> tuple:
        return self.box(self.drawn.outline)

    def landing(self, side: str) -> Pin:
        if side not in self.drawn.landings:
            raise LayoutError(f"{self.name} has no ring landing on its {side} side")
        found = self.drawn.landings[side]
        return Pin(found.layer, self.box(found.box))


class Frame:
    """A layout seen in a mirror: what is painted or placed in local coordinates lands turned by (sx, sy).

    Drawing one half of a block once and again through a frame of (-1, 1), (1, -1) or (-1, -1) makes
    the other half its exact mirror or point image.
    """

    def __init__(self, layout: Layout, sx: int = 1, sy: int = 1):
        self.layout, self.sx, self.sy = layout, sx, sy

    @property
    def lines(self) -> list:
        return self.layout.lines

    def box(self, box: tuple) -> tuple:
        x0, y0, x1, y1 = box
        xs = sorted((self.sx * x0, self.sx * x1))
        ys = sorted((self.sy * y0, self.sy * y1))
        return xs[0], ys[0], xs[1], ys[1]

    def pin(self, pin: Pin) -> Pin:
        return Pin(pin.layer, self.box(pin.box))

    def paint(self, layer: str, x0: int, y0: int, x1: int, y1: int):
        self.layout.paint(layer, *self.box((x0, y0, x1, y1)))

    def place(self, child: Layout, name: str, x: int, y: int, orientation: str = "N"):
        sx, sy = TURNS[orientation]
        turn = next(key for key, value in TURNS.items() if value == (sx * self.sx, sy * self.sy))
        self.layout.place(child, name, self.sx * x, self.sy * y, turn)


def place(parent: Layout, drawn: Drawn, name: str, x: int, y: int, orientation: str = "N") -> Placed:
    """Place a drawn cell so that its outline's lower left corner lands on (x, y)."""
    sx, sy = TURNS[orientation]
    x0, y0, x1, y1 = drawn.outline
    origin_x = x - (x0 if sx > 0 else -x1)
    origin_y = y - (y0 if sy > 0 else -y1)
    parent.place(drawn.layout, name, origin_x, origin_y, orientation)
    return Placed(drawn, name, origin_x, origin_y, orientation)


# Wires and contacts

def wire(layout: Layout, layer: str, x0: int, y0: int, x1: int, y1: int, width: int | None = None):
    """A straight wire on one metal between two points on a line, its ends squared off half a width out."""
    width = width or TRACK.get(layer, WIDTH[layer])
    half = width // 2
    if x0 != x1 and y0 != y1:
        raise LayoutError(f"{layer} wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
    layout.paint(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def contact(layout: Layout, x: int, y: int, low: str, high: str, pad: int | None = None):
    """A stack of contacts centred on (x, y) from one metal up to another, with pads on each metal.

    The pads meet each metal's least area on their own; where the contact sits on long wires,
    a smaller square pad may be given instead.
    """
    first, last = METALS.index(low), METALS.index(high)
    if last <= first:
        raise LayoutError(f"a contact climbs from a lower metal to a higher one, not {low} to {high}")
    for index in range(first, last + 1):
        metal = METALS[index]
        cuts = [CONTACTS[METALS[index - 1]]] if index > first else []
        cuts += [CONTACTS[metal]] if index < last else []
        least = max(CONTACT_SIZE[cut] for cut in cuts)
        width, height = (pad, pad) if pad is not None else PAD[metal]
        width, height = max(width, least), max(height, least)
        if metal == "m5":
            width, height = PAD["m5"]
        layout.paint(metal, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)
    for index in range(first, last):
        kind = CONTACTS[METALS[index]]
        half = CONTACT_SIZE[kind] // 2
        layout.paint(kind, x - half, y - half, x + half, y + half)


def label(layout: Layout, text: str, pin: Pin, port: bool = True):
    """Name a net on a pin's metal, as a port or as a plain label."""
    if port:
        layout.label(text, pin.layer, *pin.box)
    else:
        layout.paint(pin.layer, *pin.box)
        x0, y0, x1, y1 = pin.box
        layout.lines.append(f"box {x0} {y0} {x1} {y1}; label {text} c {pin.layer}")


# Primitive cells

def ring_side(placed: Placed, side: str) -> Pin:
    """The metal 1 of a placed cell's ring along its top or bottom side, short of the corners."""
    x0, y0, x1, y1 = placed.outline
    if side == "top":
        return Pin("m1", (x0 + 400, y1 - rings.M1_INSET - rings.M1_WIDTH, x1 - 400, y1 - rings.M1_INSET))
    return Pin("m1", (x0 + 400, y0 + rings.M1_INSET, x1 - 400, y0 + rings.M1_INSET + rings.M1_WIDTH))


def ring_pin(outline: tuple) -> Pin:
    # Take the left side of a ring's metal 1
    x0, y0, x1, y1 = outline
    return Pin("m1", (x0 + rings.M1_INSET, y0 + rings.M1_INSET, x0 + rings.M1_INSET + rings.M1_WIDTH, y1 - rings.M1_INSET))


def strap_pins(placed: mosrows.Placed, names: dict) -> dict:
    # Take each labelled strap as its port's pin
    pins = {}
    for net, port in names.items():
        x = placed.straps[net]
        pins[port] = [Pin("m3", (x - mosrows.STRAP // 2, placed.strap_low, x + mosrows.STRAP // 2, placed.strap_high))]
    return pins


def pair(instance: Instance) -> Drawn:
    size = instance.size
    layout = Layout(instance.name)
    device = nfet_pair.device(size)
    placed = mosrows.draw(layout, mosrows.Finger(size.w, size.l), nfet_pair.rows(size), swap=nfet_pair.SWAP,
                          device=device)
    names = {net: net for net in ("ga", "gb", "da", "db", "s")}
    body = mosrows.BODIES[device]
    mosrows.label_straps(layout, placed, names, body)
    return Drawn(layout, {**strap_pins(placed, names), body: [ring_pin(placed.outline)]}, placed.outline)


def bias_mirror(instance: Instance) -> Drawn:
    size = instance.size
    layout, placed = mirror.mirror_drawn(size, instance.name)
    names = {"x": "iref", **{leg.port: leg.port for leg in size.legs}}
    return Drawn(layout, {**strap_pins(placed, names), "vss": [ring_pin(placed.outline)]}, placed.outline)


def resistors(instance: Instance) -> Drawn:
    size = instance.size
    layout = Layout(instance.name)
    placed = res_array.draw(layout, size)
    pins = {net: [Pin("m1", box)] for net, box in res_array.ports(size, placed["pads"]).items()}
    for net, box in res_array.ports(size, placed["pads"]).items():
        layout.label(net, "m1", *box)
    ring = ring_pin(placed["outline"])
    layout.label("vss", "m1", *ring.box[:3], (ring.box[1] + ring.box[3]) // 2)
    return Drawn(layout, {**pins, "vss": [ring]}, placed["outline"])


def capacitors(instance: Instance) -> Drawn:
    size = instance.size
    layout = Layout(instance.name)
    placed = cap_array.draw(layout, size)
    pins = {}
    for net, box in zip(cap_array.top_nets(size), placed["tops"]):
        layout.label(net, "m5", *box)
        pins[net] = [Pin("m5", box)]
    layout.label("b", "m3", *placed["bottom"])
    pins["b"] = [Pin("m3", placed["bottom"])]
    ring = ring_pin(placed["outline"])
    layout.label("vss", "m1", *ring.box[:3], (ring.box[1] + ring.box[3]) // 2)
    return Drawn(layout, {**pins, "vss": [ring]}, placed["outline"])


DRAWERS = {"nfet_pair": pair, "pfet_pair": pair, "mirror": bias_mirror, "res_array": resistors, "cap_array": capacitors}


def primitive(instance: Instance) -> Drawn:
    """Draw one primitive instance as its own cell, named as its subcircuit."""
    return DRAWERS[instance.kind](instance)
