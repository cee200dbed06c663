# Tail sink match against Pelgrom

import math

import pytest

from ottprim.analysis import sink_match
from ottprim.analysis.pelgrom import HandError, compare, mismatch_constant


def test_hand_sigma_follows_gm_over_id_and_fingers():
    base = sink_match.hand_sigma_pct(16.0, 8.0, 2.0, 24)
    assert sink_match.hand_sigma_pct(32.0, 8.0, 2.0, 24) == pytest.approx(2 * base)
    assert sink_match.hand_sigma_pct(16.0, 8.0, 2.0, 96) == pytest.approx(base / 2)
    print(f"hand sigma {base:.3f} % at gm/Id 16 1/V and 24 fingers a leg")


def test_hand_sigma_by_hand():
    # One finger of 8 um by 2 um: A / 4 um times the kit's size factor, sqrt(2 / 24) of it, times gm / Id
    finger = sink_match.hand_sigma_pct(16.0, 8.0, 2.0, 2) / math.sqrt(2 / 2) / 100 / 16.0
    assert finger == pytest.approx(mismatch_constant() / 4.0, rel=0.2)


def test_ratio_just_inside_and_outside_the_tolerance():
    low, high = 1 - sink_match.TOLERANCE, 1 + sink_match.TOLERANCE
    assert compare(1.0, low + 0.01, sink_match.TOLERANCE)[1]
    assert compare(1.0, high - 0.01, sink_match.TOLERANCE)[1]
    assert not compare(1.0, low - 0.01, sink_match.TOLERANCE)[1]
    assert not compare(1.0, high + 0.01, sink_match.TOLERANCE)[1]
    assert not compare(1.0, 2.0, sink_match.TOLERANCE)[1]
    assert not compare(2.0, 1.0, sink_match.TOLERANCE)[1]


@pytest.mark.parametrize("ratio, w, l, fingers", [(0, 8.0, 2.0, 24), (16.0, -8.0, 2.0, 24), (16.0, 8.0, 2.0, 0)])
def test_nonsense_sizes_fail(ratio, w, l, fingers):
    with pytest.raises(HandError):
        sink_match.hand_sigma_pct(ratio, w, l, fingers)


def test_missing_values_table_fails(tmp_path, capsys):
    assert sink_match.main(["--values", str(tmp_path / "none.csv"), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "FAIL" in capsys.readouterr().out
