# Junctions of drawn MOS units

from dataclasses import dataclass

from ..kit import UNIT_UM, units
from . import mosrows


@dataclass(frozen=True)
class Junctions:
    """Drain and source areas in um2 and perimeters in um of one SPICE device, summed over its fingers.

    Each perimeter runs the whole way round its strips, gate edges included, as Magic extracts
    it. The kit's models set permod = 1 and take the gate edges off themselves.
    """

    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def unit(w: float, l: float, fingers: int) -> Junctions:
    """The junctions of one unit that mosrows draws, as one SPICE device of nf = fingers.

    A two-finger unit has its drain strip between its gates and a source strip beyond each; a
    one-finger unit has a source strip on one side and a drain strip on the other. Magic
    extracts one device per finger and gives each finger half of a shared strip. ngspice's
    BSIM4 reads ad, as, pd and ps of a device with nf = 2 as totals over both fingers, so the
    sum of the two extracted fingers goes on the one device.
    """
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"finger {name} {value!r} is not a number of um")
    if isinstance(fingers, bool) or fingers not in (1, 2):
        raise ValueError(f"mosrows draws units of one or two fingers, not {fingers!r}")
    finger_width = units(mosrows.Finger(w, l).w)

    # Sum the strips on each side
    drains, sources = strips(fingers)
    return Junctions(drain_area=area(drains, finger_width), source_area=area(sources, finger_width),
                     drain_perimeter=perimeter(drains, finger_width),
                     source_perimeter=perimeter(sources, finger_width))


def strips(fingers: int) -> tuple:
    """Widths of a unit's drain strips and of its source strips, in 5 nm units.

    They come from mosrows' copy of Magic's generator at each call, so that a change of
    spacing there reaches the twin.
    """
    shared = 2 * mosrows.CONTACT_TO_GATE
    end = mosrows.CONTACT_TO_GATE + mosrows.DIFF_MARGIN
    return ((end,), (end,)) if fingers == 1 else ((shared,), (end, end))


def area(strip_widths: tuple, finger_width: int) -> float:
    return round(sum(strip_widths) * finger_width * UNIT_UM ** 2, 6)


def perimeter(strip_widths: tuple, finger_width: int) -> float:
    return round(sum(2 * (strip + finger_width) for strip in strip_widths) * UNIT_UM, 6)
