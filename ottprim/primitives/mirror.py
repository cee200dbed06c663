# Low-voltage cascode nfet mirror

from dataclasses import dataclass
from fractions import Fraction
from typing import NamedTuple

from ..kit import units
from ..magic import Layout
from . import mosrows

# Bias resistor, res_xhigh_po_0p35, fitted to the kit's tt model
BIAS_SHIFT_V = 0.2
XHIGH_OHM_PER_UM = 7380.0
XHIGH_END_OHM = -265.0
RESISTOR_END_UM = 1.0         # terminal pad centre beyond the body end
RESISTOR_SPAN_UM = 2.2        # contact head beyond the body end


class Leg(NamedTuple):
    """One output leg: its unit count, the node between its mirror devices and cascodes, and its port."""

    units: int
    node: str
    port: str


@dataclass(frozen=True)
class MirrorSize:
    """Finger W and L in um, the output to input ratio, the reference current in uA, the
    unit count of each output leg, no legs meaning one output of the whole ratio, and the
    fingers of each unit."""

    w: float
    l: float
    ratio: int
    iref_ua: float
    outputs: tuple = ()
    fingers: int = 2

    def __post_init__(self):
        if not isinstance(self.ratio, int) or self.ratio < 2 or self.ratio % 2:
            raise ValueError(f"mirror needs an even whole ratio, so that the input unit sits at the centroid, not {self.ratio}")
        if not 0.5 <= self.iref_ua <= 100:
            raise ValueError(f"mirror reference current {self.iref_ua} uA is outside 0.5 to 100 uA")
        if self.fingers not in (1, 2) or isinstance(self.fingers, bool):
            raise ValueError(f"mirror units have one or two fingers, not {self.fingers!r}")
        try:
            finger = mosrows.Finger(self.w, self.l)
        except ValueError as error:
            raise ValueError(f"mirror: {error}") from error

        # Check the output legs
        if not isinstance(self.outputs, tuple):
            raise ValueError(f"mirror outputs must be a tuple of unit counts, not {self.outputs!r}")
        for number, count in enumerate(self.outputs, start=1):
            if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
                raise ValueError(f"mirror output leg {number} needs an even whole number of at least 2 units, "
                                 f"so that it splits evenly about the input unit, not {count!r}")
        if self.outputs and sum(self.outputs) != self.ratio:
            raise ValueError(f"mirror ratio {self.ratio} is not the sum {sum(self.outputs)} of its output legs {self.outputs}")

        # Check that every track fits across one finger
        try:
            mosrows.check_room(finger, rows(self))
        except ValueError as error:
            raise ValueError(f"mirror: {error}; widen the finger or use fewer output legs") from error

    @property
    def legs(self) -> list:
        if not self.outputs:
            return [Leg(self.ratio, "q", "out")]
        return [Leg(count, f"q{number}", f"out{number}") for number, count in enumerate(self.outputs, start=1)]

    @property
    def ports(self) -> list:
        return ["iref", *(leg.port for leg in self.legs), "vss"]

    @property
    def bias_ohm(self) -> float:
        return BIAS_SHIFT_V / (self.iref_ua * 1e-6)

    @property
    def resistor_l(self) -> float:
        # Round the body length to the 10 nm grid
        length = (self.bias_ohm - XHIGH_END_OHM) / XHIGH_OHM_PER_UM
        return max(0.5, round(length / 0.01) * 0.01)


def half_row(legs: list) -> list:
    """The legs of one half row, from the row's end in to the input unit.

    Each leg's units go where they would fall if spread evenly over the half, so that the legs
    interleave. Legs at the same place swap order at every other unit, ABBA fashion, which keeps
    equal legs at the same mean distance from the input unit.
    """
    places = []
    for index, leg in enumerate(legs):
        count = leg.units // 2
        for place in range(count):
            order = index if place % 2 == 0 else -index
            places.append((Fraction(2 * place + 1, 2 * count), order, leg))
    return [leg for _, _, leg in sorted(places, key=lambda entry: entry[:2])]


def rows(size: MirrorSize) -> list:
    """Mirror devices below and cascodes above, the input unit between two mirrored halves of the output legs."""
    half = half_row(size.legs)
    mirror = [mosrows.Unit("y", leg.node, "vss") for leg in half]
    cascode = [mosrows.Unit("x", leg.port, leg.node) for leg in half]
    return [mirror + [mosrows.Unit("y", "p", "vss")] + mirror[::-1],
            cascode + [mosrows.Unit("x", "y", "p")] + cascode[::-1]]


def orders(size: MirrorSize) -> tuple:
    """Track orders of both rows and the strap order, with legs 1 and 2, 3 and 4 and so on as mirror twins.

    Each twin's output runs beside its own node and the next pair's node, the way the other
    twin's does, so that a signal on one output couples into the legs as much as its twin's does.
    """
    legs = size.legs
    twins = [(legs[index], legs[index + 1]) for index in range(0, len(legs) - 1, 2)]
    odd = [legs[-1]] if len(legs) % 2 else []
    nodes_left, nodes_right, cascode_left, cascode_right, straps_left, straps_right = [], [], [], [], [], []
    for first, second in twins:
        nodes_left += [first.node]
        nodes_right = [second.node] + nodes_right
        cascode_left += [first.node, first.port]
        cascode_right = [second.port, second.node] + cascode_right
        straps_left += [first.node, first.port]
        straps_right = [second.port, second.node] + straps_right
    # Keep quiet nets between the two sides, so that no output runs beside its twin, and the
    # reference leg's output at the edge, away from the tails
    odd_nodes, odd_ports = [leg.node for leg in odd], [leg.port for leg in odd]
    mirror_row = nodes_left + odd_nodes + ["vss", "p"] + nodes_right
    cascode_row = odd_ports + odd_nodes + cascode_left + ["y", "p"] + cascode_right
    strap_list = straps_left + ["y"] + odd_nodes + ["x"] + odd_ports + ["p"] + straps_right
    return [mirror_row, cascode_row], strap_list


def mirror_cell(size: MirrorSize, name: str = "mirror", kit: str = "sky130") -> Layout:
    """The mirror cell: ports iref, out or out1 to outN, and vss."""
    return mirror_drawn(size, name, kit)[0]


def mirror_drawn(size: MirrorSize, name: str = "mirror", kit: str = "sky130") -> tuple:
    """The mirror cell and where its rows put the straps."""
    layout = Layout(name, kit)
    length = units(size.resistor_l)
    head = units(RESISTOR_SPAN_UM)
    channels, straps = orders(size) if size.outputs else (None, None)
    placed = mosrows.draw(layout, mosrows.Finger(size.w, size.l), rows(size), spare_height=length + 2 * head + 200,
                          channels=channels, straps=straps, fingers=size.fingers, ground_straps=True)

    # Place the bias resistor at the right of the spare band
    x0, y0, x1, y1 = placed.spare
    rx, ry = x1 - 200, (y0 + y1) // 2
    layout.device("rbias", "res_xhigh_po_0p35", rx, ry, w=0.35, l=size.resistor_l, nx=1, guard=0, full_metal=1)

    # Run each end to its net's strap
    end = length // 2 + units(RESISTOR_END_UM)
    for net, y in (("x", ry + end), ("y", ry - end)):
        mosrows.via(layout, "via1", rx, y)
        layout.paint("m2", placed.straps[net] - mosrows.STRAP // 2, y - mosrows.TRACK // 2, rx + 30, y + mosrows.TRACK // 2)
        mosrows.via(layout, "via2", placed.straps[net], y)

    mosrows.label_straps(layout, placed, {"x": "iref", **{leg.port: leg.port for leg in size.legs}})
    return layout, placed
