# Common-centroid MOS pair

from dataclasses import dataclass

from ..magic import Layout
from . import mosrows


@dataclass(frozen=True)
class PairSize:
    """W and L of one finger in um, and the number of two-finger units per device."""

    w: float
    l: float
    units: int

    def __post_init__(self):
        if not isinstance(self.units, int) or self.units < 2 or self.units % 2:
            raise ValueError(f"nfet_pair needs an even number of units per device, not {self.units}")
        try:
            mosrows.Finger(self.w, self.l)
        except ValueError as error:
            raise ValueError(f"nfet_pair: {error}") from error

    @property
    def gate_area_um2(self) -> float:
        return 2 * self.w * self.l * self.units


@dataclass(frozen=True)
class PfetPairSize(PairSize):
    """A pair of low-threshold p-channel devices in an n-well, drawn in the nfet pair's pattern."""


def device(size: PairSize) -> str:
    """The kit device that a pair of this size is drawn with."""
    return "pfet_01v8_lvt" if isinstance(size, PfetPairSize) else "nfet_01v8"


def pattern(count: int) -> list[list[str]]:
    """Two rows of A and B in an ABBA order, the second row the complement of the first."""
    first = ["A" if index % 4 in (0, 3) else "B" for index in range(count)]
    second = ["B" if name == "A" else "A" for name in first]
    return [first, second]


# Nets that trade places between the two rows
SWAP = {"ga": "gb", "gb": "ga", "da": "db", "db": "da"}


def rows(size: PairSize) -> list:
    # Map A and B onto the pair's nets
    unit = {"A": mosrows.Unit("ga", "da", "s"), "B": mosrows.Unit("gb", "db", "s")}
    return [[unit[name] for name in row] for row in pattern(size.units)]


def nfet_pair_cell(size: PairSize, name: str = "nfet_pair", kit: str = "sky130") -> Layout:
    """The nfet_pair cell with every port labelled on metal; a PfetPairSize draws the p-channel pair in its n-well."""
    layout = Layout(name, kit)
    kind = device(size)
    placed = mosrows.draw(layout, mosrows.Finger(size.w, size.l), rows(size), swap=SWAP, device=kind)
    mosrows.label_straps(layout, placed, {net: net for net in ("ga", "gb", "da", "db", "s")}, mosrows.BODIES[kind])
    return layout
