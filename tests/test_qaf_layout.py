# Quadrature all-pass network floorplan, checked without Magic

import re
from collections import Counter

import pytest

from ottprim.blocks import qaf, qaf_layout

MIRRORED = {"N": "h", "h": "N", "v": "180", "180": "v"}


@pytest.fixture(scope="module")
def drawn_plan():
    print("drawing the qaf plan")
    return qaf_layout.draw_plan()


def divide(plan) -> int:
    # Find the gap between the I path's cells and the Q path's
    edges = {path: [cell.outline for name, cell in plan.placed.items() if name.split("_")[2].startswith(path)] for path in "iq"}
    right_of_i, left_of_q = max(box[2] for box in edges["i"]), min(box[0] for box in edges["q"])
    assert right_of_i < left_of_q
    return (right_of_i + left_of_q) // 2


def test_ports_in_schematic_order(drawn_plan):
    drawn, plan = drawn_plan
    print(f"ports: {' '.join(drawn.pins)}")
    assert tuple(drawn.pins) == qaf.PORTS == qaf_layout.PORTS
    assert drawn.layout.ports == list(qaf.PORTS)
    x0, y0, x1, y1 = drawn.outline
    middle = divide(plan)
    for port in qaf.DRIVES:
        assert abs(drawn.pins[port][0].box[0] - middle) < 1000
    for port in qaf.OUTPUTS + qaf.DRIVES:
        pin = drawn.pins[port][0]
        print(f"{port}: {pin.layer} {pin.box}")
        assert pin.layer == "m3"
        assert (pin.box[3] == y1) if port in qaf.DRIVES else (pin.box[1] == y0)
    for port in ("ip", "in"):
        assert drawn.pins[port][0].box[2] < middle
    for port in ("qp", "qn"):
        assert drawn.pins[port][0].box[0] > middle


def test_every_instance_placed_once(drawn_plan):
    drawn, plan = drawn_plan
    placed = Counter(re.findall(r"identify (\w+)", "\n".join(drawn.layout.lines)))
    expected = {f"x{instance.name}" for instance in qaf.instances(qaf.QAF)}
    print(f"{len(placed)} instances placed, {len(expected)} expected")
    assert set(placed) == expected
    assert all(count == 1 for count in placed.values())
    assert set(plan.placed) == {name.removeprefix("x") for name in expected}


@pytest.mark.parametrize("section", qaf.SECTIONS)
@pytest.mark.parametrize("kind", ("r", "c"))
def test_legs_are_mirror_images(drawn_plan, section, kind):
    _, plan = drawn_plan
    axis = plan.axes[section]
    p = plan.placed[qaf.instance_name(kind, section, "p")]
    n = plan.placed[qaf.instance_name(kind, section, "n")]
    print(f"{kind} {section}: p {p.orientation} {p.outline}, n {n.orientation} {n.outline}, axis {axis}")
    assert (p.drawn.width, p.drawn.height) == (n.drawn.width, n.drawn.height)
    assert MIRRORED[p.orientation] == n.orientation
    assert axis - p.outline[2] == n.outline[0] - axis > 0
    assert (p.outline[1], p.outline[3]) == (n.outline[1], n.outline[3])


def test_paths_on_their_sides(drawn_plan):
    _, plan = drawn_plan
    middle = divide(plan)
    print(f"I path left of x = {middle}, Q path right of it")
    for name, cell in plan.placed.items():
        section = name.split("_")[2]
        print(f"{name}: {cell.outline}")
        assert cell.outline[2] < middle if section.startswith("i") else cell.outline[0] > middle
