# Matched 1:8 pnp_05v5 array

import math
from dataclasses import dataclass

from ..magic import Layout
from . import rings


@dataclass(frozen=True)
class UnitGeometry:
    """One fixed pnp_05v5 cell from the kit, in 5 nm units from its centre."""

    half: int                 # half of the cell's outline
    pitch: int                # the generator's step, where neighbouring collector rings abut
    base_inner: int           # inner and outer edge of the base ring's local interconnect
    base_outer: int
    via: int                  # via 1 and via 2 square, inside the emitter's metal 1 with its pads


# Emitter sizes with a model of their own in the kit, in um, and their cells
# The 0.68 um unit's model has an ideality factor of 1.028, which alone puts delta VBE
# 2.8 % above (kT/q) ln 8; the 3.40 um unit's is 1.0009.
UNITS = {
    (0.68, 0.68): UnitGeometry(half=398, pitch=744, base_inner=137, base_outer=209, via=120),
    (3.40, 3.40): UnitGeometry(half=670, pitch=1288, base_inner=409, base_outer=481, via=200),
}

# Own routing, in 5 nm units
STRIP = 60                    # metal 1 base strip and bar width
MCON = 34
MCON_PITCH = 72
PAD_MARGIN = 20               # metal beyond a via on each side
BAR_GAP = 30                  # base bar to the array's outline
RING_CLEARANCE = 120          # array outline to the ring's inner edge


def spelled(um: float) -> str:
    # Spell a length as the kit's model names do, 3.40 as 3p40
    return f"{um:.2f}".replace(".", "p")


@dataclass(frozen=True)
class PnpArraySize:
    """Emitter width and length of one unit in um; the kit has a model for a few fixed squares only."""

    w: float
    l: float

    def __post_init__(self):
        for name, value in (("w", self.w), ("l", self.l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"pnp_array emitter {name} {value!r} is not a length in um")
        if (self.w, self.l) not in UNITS:
            known = ", ".join(f"{w} x {l}" for w, l in UNITS)
            raise ValueError(f"pnp_array emitter {self.w} x {self.l} um has no pnp_05v5 model in the kit; sizes are {known} um")

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__pnp_05v5_W{spelled(self.w)}L{spelled(self.l)}"

    @property
    def kind(self) -> str:
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def unit(self) -> UnitGeometry:
        return UNITS[(self.w, self.l)]


def via_stack(layout: Layout, kind: str, cx: int, cy: int, side: int):
    # Drop a square via with a pad on the metal above and below
    lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3")}[kind]
    half = side // 2
    for layer in (lower, upper):
        layout.paint(layer, cx - half - PAD_MARGIN, cy - half - PAD_MARGIN, cx + half + PAD_MARGIN, cy + half + PAD_MARGIN)
    layout.paint(kind, cx - half, cy - half, cx + half, cy + half)


def draw(layout: Layout, size: PnpArraySize, origin=(0, 0)) -> dict:
    """Draw the 3 by 3 array in its ring; return the box of every port's metal and the outline."""
    unit = size.unit
    ox, oy = origin
    clearance = rings.TAP_WIDTH + RING_CLEARANCE
    first = clearance + unit.half
    outer = 2 * clearance + 2 * unit.pitch + 2 * unit.half
    x_ring, y_ring = ox + outer, oy + outer
    centres = [(ox + first + column * unit.pitch, oy + first + row * unit.pitch) for row in range(3) for column in range(3)]
    middle = centres[4]

    # Place the single unit in the middle and the group around it
    group = 0
    for cx, cy in centres:
        if (cx, cy) == middle:
            layout.device("q1", size.kind, cx, cy)
        else:
            group += 1
            layout.device(f"q8_{group}", size.kind, cx, cy)
        via_stack(layout, "via1", cx, cy, unit.via)

    # Join the group's emitters with a metal 2 frame through their centres
    reach = unit.via // 2 + PAD_MARGIN
    low, high = centres[0][0] - reach, centres[-1][0] + reach
    rings.frame(layout, "m2", low, oy + first - reach, high, oy + first + 2 * unit.pitch + reach, 2 * reach)
    e8 = (low, oy + first - reach, high, oy + first + reach)

    # Lift the single emitter to metal 3 and run it up to the ring
    via_stack(layout, "via2", *middle, unit.via)
    top = y_ring - rings.TAP_WIDTH
    e1 = (middle[0] - reach, middle[1] - reach, middle[0] + reach, top)

    # Strap each row's bases below the emitters
    base_centre = (unit.base_inner + unit.base_outer) // 2
    bar_right = ox + clearance - BAR_GAP
    bar_left = bar_right - STRIP
    strips = []
    for row in range(3):
        y = oy + first + row * unit.pitch - base_centre
        right = centres[3 * row + 2][0] + unit.base_outer
        layout.paint("m1", bar_left, y - STRIP // 2, right, y + STRIP // 2)
        strips.append(y)

        # Contact the bottom side of each base ring
        count = (unit.base_inner - MCON // 2) // MCON_PITCH
        for column in range(3):
            cx = centres[3 * row + column][0]
            for step in range(-count, count + 1):
                x = cx + step * MCON_PITCH
                layout.paint("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)

    # Join the rows in a bar left of the array
    bar = (bar_left, strips[0] - STRIP // 2, bar_right, strips[-1] + STRIP // 2)
    layout.paint("m1", *bar)

    # Close the guard ring; the collectors reach it through the substrate
    rings.tap_ring(layout, ox, oy, x_ring, y_ring)
    return dict(ports={"e1": e1, "e8": e8, "b": bar}, outline=(ox, oy, x_ring, y_ring))


def pnp_array_cell(size: PnpArraySize, name: str = "pnp_array", kit: str = "sky130") -> Layout:
    """The pnp_array cell with e1 on metal 3, e8 on metal 2, and b and vss on metal 1."""
    layout = Layout(name, kit)
    placed = draw(layout, size)
    ports = placed["ports"]
    layout.label("e1", "m3", *ports["e1"])
    layout.label("e8", "m2", *ports["e8"])
    layout.label("b", "m1", *ports["b"])
    layout.label("vss", "m1", rings.M1_INSET, rings.M1_INSET, rings.M1_INSET + rings.M1_WIDTH, placed["outline"][3] // 2)
    return layout
