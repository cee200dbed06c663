# Low-voltage cascode nfet mirror

from dataclasses import dataclass

from ..kit import units
from ..magic import Layout
from . import mosrows

# Bias resistor, res_xhigh_po_0p35, fitted to the kit's tt model
BIAS_SHIFT_V = 0.2
XHIGH_OHM_PER_UM = 7380.0
XHIGH_END_OHM = -265.0
RESISTOR_END_UM = 1.0         # terminal pad centre beyond the body end
RESISTOR_SPAN_UM = 2.2        # contact head beyond the body end


@dataclass(frozen=True)
class MirrorSize:
    """Finger W and L in um, the output to input ratio, and the reference current in uA."""

    w: float
    l: float
    ratio: int
    iref_ua: float

    def __post_init__(self):
        if not isinstance(self.ratio, int) or self.ratio < 2 or self.ratio % 2:
            raise ValueError(f"mirror needs an even whole ratio, so that the input unit sits at the centroid, not {self.ratio}")
        if not 0.5 <= self.iref_ua <= 100:
            raise ValueError(f"mirror reference current {self.iref_ua} uA is outside 0.5 to 100 uA")
        try:
            mosrows.Finger(self.w, self.l)
        except ValueError as error:
            raise ValueError(f"mirror: {error}") from error

    @property
    def bias_ohm(self) -> float:
        return BIAS_SHIFT_V / (self.iref_ua * 1e-6)

    @property
    def resistor_l(self) -> float:
        # Round the body length to the 10 nm grid
        length = (self.bias_ohm - XHIGH_END_OHM) / XHIGH_OHM_PER_UM
        return max(0.5, round(length / 0.01) * 0.01)


def rows(size: MirrorSize) -> list:
    """Mirror devices below and cascodes above, each input unit between two halves of its outputs."""
    half = size.ratio // 2
    mirror = [mosrows.Unit("y", "q", "vss")] * half + [mosrows.Unit("y", "p", "vss")] + [mosrows.Unit("y", "q", "vss")] * half
    cascode = [mosrows.Unit("x", "out", "q")] * half + [mosrows.Unit("x", "y", "p")] + [mosrows.Unit("x", "out", "q")] * half
    return [mirror, cascode]


def mirror_cell(size: MirrorSize, name: str = "mirror", kit: str = "sky130") -> Layout:
    """The mirror cell: ports iref, out and vss."""
    layout = Layout(name, kit)
    length = units(size.resistor_l)
    head = units(RESISTOR_SPAN_UM)
    placed = mosrows.draw(layout, mosrows.Finger(size.w, size.l), rows(size), spare_height=length + 2 * head + 200)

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

    mosrows.label_straps(layout, placed, {"x": "iref", "out": "out"})
    return layout
