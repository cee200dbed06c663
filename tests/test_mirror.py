# Mirror generator and its second run

import pytest

from ottprim import spice
from ottprim.analysis import second_run
from ottprim.analysis.second_run import RunError, compare_mirror, copy_error, signoff_value
from ottprim.primitives import mirror

IREF = 10e-6


def sweep(low, high):
    # Build a straight sweep from 0.35 V to 1.2 V
    return [(0.35 + index * 0.05, low + (high - low) * index / 17) for index in range(18)]


def test_size_validation():
    for ratio in (3, 0, 2.0):
        with pytest.raises(ValueError, match="even whole ratio"):
            mirror.MirrorSize(4.0, 1.0, ratio, 10.0)
    with pytest.raises(ValueError, match="reference current"):
        mirror.MirrorSize(4.0, 1.0, 20, -10.0)
    with pytest.raises(ValueError, match="mirror: finger width"):
        mirror.MirrorSize(-4.0, 1.0, 20, 10.0)


def test_input_units_sit_at_the_centroid():
    size = mirror.MirrorSize(4.0, 1.0, 20, 10.0)
    for row in mirror.rows(size):
        middle = len(row) // 2
        assert row[middle].drain in ("p", "y")
        assert sum(1 for unit in row if unit.drain in ("p", "y")) == 1
        assert row[:middle] == row[middle + 1:][::-1]


def test_bias_resistor_follows_the_reference_current():
    assert mirror.MirrorSize(4.0, 1.0, 20, 10.0).bias_ohm == pytest.approx(20e3)
    assert mirror.MirrorSize(4.0, 1.0, 20, 5.0).resistor_l > mirror.MirrorSize(4.0, 1.0, 20, 10.0).resistor_l


def test_template_repeats_the_output_units():
    text = spice.render("mirror.spice.j2", name="mirror", w=4.0, l=1.0, ratio=4, iref_ua=10.0, shift_v=0.2, resistor_l=2.75)
    assert ".subckt mirror iref out vss" in text
    assert sum(line.startswith("XM2_") for line in text.splitlines()) == 4
    assert sum(line.startswith("XM4_") for line in text.splitlines()) == 4
    assert " m=" not in text


def test_copy_error_takes_the_worst_end_in_either_order():
    assert copy_error(sweep(199e-6, 202e-6), IREF, 20) == pytest.approx(1.0)
    assert copy_error(sweep(196e-6, 201e-6), IREF, 20) == pytest.approx(2.0)


def test_agreement_just_inside_and_past_the_tolerance():
    assert second_run.agree(1.0, 1.49) and second_run.agree(1.49, 1.0)
    assert not second_run.agree(1.0, 1.51) and not second_run.agree(1.51, 1.0)
    assert not second_run.agree(0.0, 1.0)


def test_compare_catches_a_factor_of_two_and_a_swapped_sense():
    points = sweep(199.6e-6, 200.3e-6)
    assert compare_mirror(points, IREF, 20, 0.2) == []
    assert any("apart" in problem for problem in compare_mirror(points, IREF, 20, 0.4))
    falling = [(volts, 400e-6 - current) for volts, current in points]
    assert any("wrong sense" in problem for problem in compare_mirror(falling, IREF, 20, 0.2))


def test_signoff_value_refuses_missing_double_and_garbled(tmp_path):
    with pytest.raises(RunError, match="no values table"):
        signoff_value(tmp_path / "none.csv", "mirror_copy", "tt")
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nmirror_copy,tt,0.2,%,layout\nmirror_copy,ss_hot_rclow,0.4,%,layout\n")
    assert signoff_value(table, "mirror_copy", "tt") == 0.2
    assert signoff_value(table, "mirror_copy", "ss_hot_rclow") == 0.4
    table.write_text("row,where,value,unit,netlist\nmirror_copy,tt,0.2,%,layout\nmirror_copy,tt,0.2,%,layout\n")
    with pytest.raises(RunError, match="2 values"):
        signoff_value(table, "mirror_copy", "tt")
    table.write_text("row,where,value,unit,netlist\nmirror_copy,tt,high,%,layout\n")
    with pytest.raises(RunError, match="not a number"):
        signoff_value(table, "mirror_copy", "tt")


def test_sweep_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(RunError, match="no netlist"):
        second_run.mirror_sweep(tmp_path / "mirror.spice", IREF)


def test_sweep_fails_on_a_broken_netlist(tmp_path):
    netlist = tmp_path / "mirror.spice"
    netlist.write_text(".subckt mirror iref out vss\nXM1 out iref vss vss no_such_model w=1 l=1\n.ends mirror\n")
    with pytest.raises(RunError):
        second_run.mirror_sweep(netlist, IREF)
