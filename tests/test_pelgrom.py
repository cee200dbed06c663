# Pelgrom hand value and its comparison with simulation

import math

import pytest

from ottprim.analysis.pelgrom import HandError, compare, evaluate, sigma_offset_mv, simulated_sigma_mv

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, *rows):
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return path


@pytest.mark.parametrize("simulated, within", [(1.26, False), (1.24, True), (0.74, False), (0.76, True)])
def test_compare_limits(simulated, within):
    ratio, passed = compare(1.0, simulated)
    assert ratio == pytest.approx(simulated)
    assert passed is within


@pytest.mark.parametrize("hand, simulated", [(1.0, 2.0), (2.0, 1.0)])
def test_compare_fails_either_way(hand, simulated):
    assert compare(hand, simulated)[1] is False


def test_compare_refuses_zero_spread():
    with pytest.raises(HandError, match="is not a spread"):
        compare(0.0, 0.7)


def test_simulated_sigma_from_bounds(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        "pair_offset,mean-3sigma,-2.0,mV,extracted",
                        "pair_offset,mean+3sigma,2.2,mV,extracted")
    assert simulated_sigma_mv(path) == pytest.approx(0.7)


def test_simulated_sigma_ignores_row_order(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        "pair_offset,mean+3sigma,2.2,mV,extracted",
                        "supply_current,tt,1.5,mA,extracted",
                        "pair_offset,mean-3sigma,-2.0,mV,extracted")
    assert simulated_sigma_mv(path) == pytest.approx(0.7)


def test_simulated_sigma_needs_the_file(tmp_path):
    with pytest.raises(HandError, match="no values table"):
        simulated_sigma_mv(tmp_path / "values.csv")


def test_simulated_sigma_needs_two_rows(tmp_path):
    path = write_values(tmp_path / "values.csv", "pair_offset,mean-3sigma,-2.0,mV,extracted")
    with pytest.raises(HandError, match="has 1 values, not the two 3-sigma bounds"):
        simulated_sigma_mv(path)


def test_simulated_sigma_needs_numbers(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        "pair_offset,mean-3sigma,-2.0,mV,extracted",
                        "pair_offset,mean+3sigma,n/a,mV,extracted")
    with pytest.raises(HandError, match="is not a number"):
        simulated_sigma_mv(path)


def test_hand_sigma_of_reference_pair():
    # 3.356 mV um * 1.2489 / sqrt(1.8 um2) * sqrt(2 / 40)
    by_hand = 3.356 * 1.2489 / math.sqrt(1.8) * math.sqrt(2 / 40)
    assert by_hand == pytest.approx(0.699, rel=0.01)
    assert sigma_offset_mv(6.0, 0.3, 40) == pytest.approx(0.699, rel=0.01)


def test_half_the_fingers_raise_sigma_by_root_two():
    ratio = sigma_offset_mv(6.0, 0.3, 20) / sigma_offset_mv(6.0, 0.3, 40)
    assert ratio == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("w, l, fingers", [(-6.0, 0.3, 40), (6.0, 0.0, 40), (6.0, 0.3, 0)])
def test_impossible_device_is_refused(w, l, fingers):
    with pytest.raises(HandError, match="is not a device"):
        sigma_offset_mv(w, l, fingers)


def test_evaluate_arithmetic_in_w_and_l():
    assert evaluate("(0.008*8/l+0.992)*(0.035*7/w+0.965)", 6.0, 0.3) == pytest.approx(
        (0.008 * 8 / 0.3 + 0.992) * (0.035 * 7 / 6.0 + 0.965))


@pytest.mark.parametrize("expression", ["__import__('os')", "sqrt(w)", "w.real", "mult*w", "w**2"])
def test_evaluate_refuses_other_terms(expression):
    with pytest.raises(HandError, match="unexpected term"):
        evaluate(expression, 6.0, 0.3)


def test_evaluate_refuses_string_constant():
    with pytest.raises(HandError, match="unexpected term"):
        evaluate("'w'", 6.0, 0.3)
