# Second method for the hrr figures

import math
from pathlib import Path

import pytest

from ottprim.analysis import fourier
from ottprim.analysis.fourier import FourierError, compare, fourier_table, last_figures

CASE = Path(__file__).parent / "cases" / "fourier_run.txt"


def post(amplitudes, output_mv, hrr=(60.0, 40.0, 60.0)):
    # Print post figures for several amplitudes, the given output at each
    lines = ["hrr: read 80001 samples, 4 segments"]
    for amplitude in amplitudes:
        lines += [f"amplitude_mv = {amplitude:.4f}", f"out_4f0_mv = {output_mv:.4f}",
                  f"hrr_f0_db = {hrr[0]:.4f}", f"hrr_2f0_db = {hrr[1]:.4f}", f"hrr_3f0_db = {hrr[2]:.4f}"]
    return "\n".join(lines) + "\n"


def test_reads_the_run_table():
    print("reading the Fourier table of a real run")
    table = fourier_table(CASE.read_text())
    assert table[4] == pytest.approx(0.1673950392)
    assert table[2] == pytest.approx(0.1181219406)
    assert table[1] == pytest.approx(2.061025142e-05)


def test_agreeing_figures_pass_and_a_factor_of_two_fails():
    table = fourier_table(CASE.read_text())
    hrr_2f0 = 20 * math.log10(table[4] / table[2])
    figures = last_figures(post([100, 400], 167.4, (100.0, hrr_2f0, 100.0)))
    assert compare(table, figures) == []
    print("a factor of 2 in the output")
    assert compare(table, dict(figures, out_4f0_mv=2 * 167.4))
    assert compare(table, dict(figures, out_4f0_mv=167.4 / 2))


def test_a_swapped_harmonic_fails():
    # Report 2f0 as the output, and the output as the 2f0 spur
    table = fourier_table(CASE.read_text())
    figures = last_figures(post([400], table[2] * 1e3, (100.0, -20 * math.log10(table[4] / table[2]), 100.0)))
    problems = compare(table, figures)
    assert any("4f0" in problem for problem in problems)
    assert any("hrr_2f0_db" in problem for problem in problems)


def test_spur_just_inside_and_outside_the_tolerance():
    table = {0: 0.0, 1: 1e-3, 2: 1e-6, 3: 1e-6, 4: 0.1}
    inside = dict(out_4f0_mv=100.0, hrr_f0_db=40.0 + 0.99, hrr_2f0_db=0.0, hrr_3f0_db=0.0)
    assert compare(table, inside) == []
    assert compare(table, dict(inside, hrr_f0_db=40.0 - 1.01))


def test_output_just_inside_and_outside_the_tolerance():
    table = {0: 0.0, 1: 1e-9, 2: 1e-9, 3: 1e-9, 4: 0.1}
    figures = dict(out_4f0_mv=104.9, hrr_f0_db=0.0, hrr_2f0_db=0.0, hrr_3f0_db=0.0)
    assert compare(table, figures) == []
    assert compare(table, dict(figures, out_4f0_mv=105.1))
    assert compare(table, dict(figures, out_4f0_mv=94.9))


def test_last_amplitude_is_the_largest_in_either_order():
    text = post([400], 50.0) + post([100], 10.0)
    assert last_figures(text)["out_4f0_mv"] == 50.0
    text = post([100], 10.0) + post([400], 50.0)
    assert last_figures(text)["out_4f0_mv"] == 50.0


@pytest.mark.parametrize("text, message", [
    ("", "no Fourier analysis"),
    ("Fourier analysis for outd:\n 0 0 1 0\n 1 5e7 2 0\n", "no harmonic"),
    ("Fourier analysis for outd:\n 0 0 1 0\n 1 5e7 two 0\n", "unreadable"),
])
def test_missing_or_garbled_table_fails(text, message):
    with pytest.raises(FourierError, match=message):
        fourier_table(text)


@pytest.mark.parametrize("text, message", [
    ("hrr: no data\n", "no figures"),
    ("out_4f0_mv = 1.0\n", "before any amplitude"),
    ("amplitude_mv = 100\nout_4f0_mv = nan-ish\n", "not a number"),
    ("amplitude_mv = 100\nout_4f0_mv = 1.0\n", "no hrr_f0_db"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(FourierError, match=message):
        last_figures(text)


def test_a_folder_without_logs_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(CASE.read_text())
    assert fourier.main(["--runs", str(tmp_path)]) == 1
    assert fourier.main(["--runs", str(tmp_path / "none")]) == 1
