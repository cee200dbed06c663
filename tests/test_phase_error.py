# Phase error bench post-processing and hand rotation

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from ottprim.analysis import phase_error, settling
from ottprim.analysis.settling import SettlingError
from ottprim.analysis.phase_error import (DATA, FIGURES, SENSITIVITIES, TOLERANCE, PhaseError, Point, compare,
                                          figures, main, predict, predicted_sensitivities, sensitivities,
                                          sensitivity)

ROOT = Path(__file__).resolve().parents[1]
F0 = 50e6
OMEGA = 2 * math.pi * F0

# 100 samples a period keeps the tests fast
STEP = 200e-12

# Terms of the two buffers at the output, 180 degrees apart as in the block
TERM_I = cmath.rect(0.069, math.radians(-85.0))
TERM_Q = cmath.rect(0.069, math.radians(95.0))


def rotated(point: Point, turns: float = 2.0, scale: float = 1.0) -> complex:
    """2f0 at the output when the Q term turns `turns` times Q's phase error and scales with Q's amplitude."""
    turn = cmath.exp(1j * math.radians(turns * point.error_deg))
    return scale * (TERM_I + TERM_Q * 10 ** (point.imbalance_db / 20) * turn)


@dataclass
class Part:
    """One segment: its point and the output's tones as phasors in volts, referred to t = 0."""

    point: Point
    out_2f0: complex
    out_4f0: complex = cmath.rect(0.078, math.radians(40.0))


def tone(time, order, value: complex):
    return abs(value) * np.cos(order * OMEGA * time + cmath.phase(value))


def columns(parts: list, step: float = STEP, markers=None) -> dict:
    """Every column of the bench's data file, each segment lasting as the bench's schedule says."""
    times = phase_error.schedule([part.point for part in parts])
    time = np.arange(round(times[-1][1] / step) + 1) * step
    table = {name: np.zeros_like(time) for name in ("time",) + phase_error.COLUMNS}
    table["time"] = time
    markers = list(range(len(parts))) if markers is None else markers
    for index, (part, (start, end)) in enumerate(zip(parts, times)):
        first = round(start / step)
        last = len(time) if index == len(parts) - 1 else round(end / step)
        t = time[first:last]

        # Outputs about a common mode that the difference must cancel
        difference = tone(t, 2, part.out_2f0) + tone(t, 4, part.out_4f0) + tone(t, 1, 2e-4)
        common = 1.2 + tone(t, 2, 0.05)
        values = dict(outp=common + difference / 2, outn=common - difference / 2)

        # Gates, Q leading I by 90 degrees plus the error
        point = part.point
        peak_q = 0.29 * 10 ** (point.imbalance_db / 20)
        for name, peak, degrees in (("dap", 0.29, 30.0), ("tbp", 0.29, 30.0),
                                    ("tap", peak_q, 120.0 + point.error_deg), ("dbp", peak_q, 120.0 + point.error_deg)):
            swing = tone(t, 1, cmath.rect(peak, math.radians(degrees)))
            values[name], values[name[:-1] + "n"] = 1.26 + swing / 2, 1.26 - swing / 2

        # Targets
        values["point"] = np.full_like(t, markers[index])
        values["amp"] = np.full_like(t, point.amplitude)
        values["error_deg"] = np.full_like(t, point.error_deg)
        values["imbalance_db"] = np.full_like(t, point.imbalance_db)
        for name, value in values.items():
            table[name][first:last] = value
    return table


def write(path, table, names=None) -> Path:
    """The table as ngspice writes it: a header of names, then rows of nine-digit numbers."""
    names = names or list(table)
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="% .8e", header=header, comments="")
    return path


def sweep(law=rotated, amplitudes=(0.1,)) -> list:
    """The bench's own points with the 2f0 that a law gives."""
    return [Part(point, law(point)) for point in phase_error.sequence(amplitudes)]


def run(capsys, *arguments) -> tuple:
    # Run the command line and split what it printed
    code = main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def parse(text) -> tuple:
    # Group the printed figures by point, then the sensitivities
    points, sensitive = [], []
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        if name == "point":
            points.append({})
        if name == SENSITIVITIES[0]:
            sensitive.append({})
        (sensitive if name in SENSITIVITIES else points)[-1][name] = float(value)
    return points, sensitive


# Figures of hand-built waveforms

@pytest.mark.parametrize("error_deg", [-5.0, -1.0, 1.0, 5.0])
def test_known_2f0_at_known_error_of_both_signs(error_deg):
    print(f"building a run with {error_deg:+g} degrees")
    point = Point(0.1, error_deg, 0.0)
    expected = rotated(point)
    [row] = figures(columns([Part(point, expected)]))
    assert row["phase_error_deg"] == error_deg
    assert row["out_2f0_mv"] == pytest.approx(abs(expected) * 1e3, rel=1e-6)
    assert row["out_2f0_mv"] == pytest.approx(2 * 69.0 * math.sin(math.radians(abs(error_deg))), rel=1e-6)
    assert row["phasor_2f0"] == pytest.approx(expected, rel=1e-6)
    assert row["out_4f0_mv"] == pytest.approx(78.0, rel=1e-6)
    assert row["hrr_2f0_db"] == pytest.approx(20 * math.log10(0.078 / abs(expected)), abs=1e-6)
    assert row["gate_phase_deg"] == pytest.approx(error_deg, abs=1e-6)
    assert row["gate_balance_db"] == pytest.approx(0.0, abs=1e-6)


def test_errors_of_opposite_sign_give_2f0_of_opposite_phase():
    # The residual TERM_Q (exp(j 2 delta) - 1) sits at 90 + delta degrees from TERM_Q
    points = [Point(0.1, -2.0), Point(0.1, 2.0)]
    rows = figures(columns([Part(point, rotated(point)) for point in points]))
    low, high = (row["phasor_2f0"] for row in rows)
    assert abs(low) == pytest.approx(abs(high), rel=1e-6)
    assert math.degrees(cmath.phase(high / TERM_Q)) == pytest.approx(92.0, abs=1e-4)
    assert math.degrees(cmath.phase(low / TERM_Q)) == pytest.approx(-92.0, abs=1e-4)


def test_imbalance_reads_on_the_gates():
    point = Point(0.4, 0.0, -0.5)
    [row] = figures(columns([Part(point, rotated(point))]))
    assert row["imbalance_db"] == -0.5
    assert row["amplitude_mv"] == pytest.approx(400.0)
    assert row["gate_balance_db"] == pytest.approx(-0.5, abs=1e-6)
    assert row["gate_phase_deg"] == pytest.approx(0.0, abs=1e-6)


def test_every_point_of_the_bench_in_time_order():
    parts = sweep(amplitudes=phase_error.AMPLITUDES)
    rows = figures(columns(parts))
    print(f"read {len(rows)} points")
    assert [row["point"] for row in rows] == list(range(len(parts)))
    for row, part in zip(rows, parts):
        assert row["amplitude_mv"] == pytest.approx(part.point.amplitude * 1e3)
        assert row["out_2f0_mv"] == pytest.approx(abs(part.out_2f0) * 1e3, rel=1e-6, abs=1e-9)


# Sensitivities

def unequal(point: Point) -> complex:
    # An uneven law, so that the points on either side of zero differ in size
    return rotated(point) + 0.004 * point.error_deg ** 2 + 0.02 * point.imbalance_db ** 2


@pytest.mark.parametrize("reverse", [False, True])
def test_sensitivity_from_unequal_points_in_both_orders(reverse):
    parts = sweep(law=unequal)
    if reverse:
        parts = parts[::-1]
    rows = figures(columns(parts))
    plus, minus = unequal(Point(0.1, 1.0)), unequal(Point(0.1, -1.0))
    assert abs(plus) != pytest.approx(abs(minus), rel=1e-3)
    expected = abs(plus - minus) * 1e3 / 2
    assert sensitivity(rows, "phase_error_deg", -1.0, 1.0) == pytest.approx(expected, rel=1e-6)
    assert sensitivity(rows, "phase_error_deg", 1.0, -1.0) == pytest.approx(expected, rel=1e-6)
    plus, minus = unequal(Point(0.1, 0.0, 0.25)), unequal(Point(0.1, 0.0, -0.25))
    expected = abs(plus - minus) * 1e3 / 0.5
    assert sensitivity(rows, "imbalance_db", 0.25, -0.25) == pytest.approx(expected, rel=1e-6)
    [group] = sensitivities(rows)
    assert group["sens_2f0_mv_per_db"] == pytest.approx(expected, rel=1e-6)


def test_sensitivity_of_an_uneven_pair():
    rows = figures(columns(sweep(law=unequal)))
    expected = abs(unequal(Point(0.1, 2.0)) - unequal(Point(0.1, -0.5))) * 1e3 / 2.5
    assert sensitivity(rows, "phase_error_deg", 2.0, -0.5) == pytest.approx(expected, rel=1e-6)


def test_sensitivity_needs_its_points():
    points = [Point(0.1, 1.0), Point(0.1, 2.0)]
    rows = figures(columns([Part(point, rotated(point)) for point in points]))
    with pytest.raises(PhaseError, match="0 points at 100 mV have phase_error_deg = -1"):
        sensitivity(rows, "phase_error_deg", -1.0, 1.0)
    with pytest.raises(PhaseError, match="two different points"):
        sensitivity(rows, "phase_error_deg", 1.0, 1.0)


def test_sensitivities_per_amplitude():
    def law(point):
        return rotated(point, scale=1.0 if point.amplitude < 0.2 else 1.3)
    rows = figures(columns(sweep(law=law, amplitudes=phase_error.AMPLITUDES)))
    low, high = sensitivities(rows)
    assert (low["sens_amplitude_mv"], high["sens_amplitude_mv"]) == (100.0, 400.0)
    per_degree = 69.0 * math.sin(math.radians(2.0))
    assert low["sens_2f0_mv_per_deg"] == pytest.approx(per_degree, rel=1e-6)
    assert high["sens_2f0_mv_per_deg"] == pytest.approx(1.3 * per_degree, rel=1e-6)


# Command line and faults of the data file

def test_command_line_prints_every_point_and_the_sensitivities(tmp_path, capsys):
    path = write(tmp_path / DATA, columns(sweep(amplitudes=phase_error.AMPLITUDES)))
    code, out, err = run(capsys, "--data", path)
    assert code == 0, err
    points, sensitive = parse(out)
    assert len(points) == 32 and len(sensitive) == 2
    reported = list(FIGURES) + [settling.EARLY + name for name in phase_error.SETTLED]
    assert all(list(point) == reported for point in points)
    assert sensitive[0]["sens_2f0_mv_per_deg"] == pytest.approx(69.0 * math.sin(math.radians(2.0)), rel=1e-4)
    assert "32 segments" in err


def test_data_file_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path / DATA, columns(sweep()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, _ = run(capsys)
    assert code == 0
    assert "sens_2f0_mv_per_db = " in out


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, "--data", tmp_path / "nothing.txt")
    assert code == 1 and out == ""
    assert "no data file" in err


def test_no_data_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys)
    assert code == 2 and out == ""
    assert "no data file to read" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = write(tmp_path / DATA, columns(sweep()))
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, "--data", path)
    assert code == 1 and out == ""
    assert "line 501 is not" in err


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / DATA
    path.write_text("")
    code, out, err = run(capsys, "--data", path)
    assert code == 1 and out == ""
    assert "empty" in err


def test_missing_marker_column_fails(tmp_path, capsys):
    table = columns(sweep())
    names = [name for name in table if name != "point"]
    code, out, err = run(capsys, "--data", write(tmp_path / DATA, table, names))
    assert code == 1 and out == ""
    assert "no column point" in err


def test_missing_segment_marker_fails():
    parts = sweep()[:4]
    with pytest.raises(PhaseError, match="segment 2 has no marker"):
        figures(columns(parts, markers=[0, 1, 3, 4]))


def test_markers_out_of_time_order_fail():
    parts = sweep()[:3]
    with pytest.raises(PhaseError, match="segment 1 has no marker"):
        figures(columns(parts, markers=[0, 2, 1]))


def test_target_that_moves_inside_a_segment_fails():
    table = columns(sweep()[:3])
    table["error_deg"][4000] += 0.5
    with pytest.raises(PhaseError, match="error_deg changes"):
        figures(table)


def test_segment_too_short_to_settle_fails():
    table = columns(sweep()[:3])
    with pytest.raises(SettlingError, match="segment 1: fewer than two windows"):
        figures(table, retune=150e-9)


# Deck

def test_committed_deck_is_the_generated_one():
    committed = (ROOT / "benches" / "phase_error.sp").read_text()
    assert committed == phase_error.render(phase_error.sequence())
    assert phase_error.GENERATOR in committed


def test_each_amplitude_step_changes_the_amplitude_alone():
    points = phase_error.sequence()
    steps = [(old, new) for old, new in zip(points, points[1:]) if old.amplitude != new.amplitude]
    assert len(steps) == 1
    [(old, new)] = steps
    assert (old.error_deg, old.imbalance_db) == (new.error_deg, new.imbalance_db)
    for amplitude in phase_error.AMPLITUDES:
        chosen = [point for point in points if point.amplitude == amplitude]
        assert {-5.0, -1.0, 0.0, 1.0, 5.0} <= {point.error_deg for point in chosen if point.imbalance_db == 0}
        assert {-1.0, -0.25, 0.0, 0.25, 1.0} <= {point.imbalance_db for point in chosen if point.error_deg == 0}


def test_schedule_holds_two_windows_a_time_constant_apart():
    # Each segment holds its settling, five periods to the later window and that window's five
    points = [Point(0.1), Point(0.1, 1.0), Point(0.4, 1.0)]
    found = [time for span in phase_error.schedule(points) for time in span]
    assert found == pytest.approx([0, 800e-9, 800e-9, 1100e-9, 1100e-9, 1500e-9])


@pytest.mark.parametrize("driven, held", [("i", ("qp", "qn")), ("q", ("ip", "in"))])
def test_one_buffer_deck_holds_the_other_at_the_common_mode(driven, held):
    deck = phase_error.render([Point(0.1)], driven=driven)
    for name in held:
        assert f"B{name} {name} 0 V = vcm\n" in deck
    assert "wrdata phase_error.txt" in deck
    assert " m=" not in deck


# Hand rotation

def test_hand_rotation_of_opposite_terms():
    for error_deg in (-5.0, -1.0, 0.5, 2.0):
        found = predict(TERM_I, TERM_Q, error_deg, 0.0)
        assert abs(found) == pytest.approx(2 * 0.069 * math.sin(math.radians(abs(error_deg))), rel=1e-9)
    per_degree, per_decibel = predicted_sensitivities(TERM_I, TERM_Q)
    assert per_degree == pytest.approx(69.0 * math.sin(math.radians(2.0)), rel=1e-9)
    assert per_decibel == pytest.approx(69.0 * (10 ** (0.25 / 20) - 10 ** (-0.25 / 20)) / 0.5, rel=1e-9)


@pytest.mark.parametrize("turns, scale, agrees", [(2.0, 1.0, True), (4.0, 1.0, False), (1.0, 1.0, False),
                                                  (2.0, 2.0, False), (2.0, 0.5, False), (2.0, 1.3, True)])
def test_hand_rotation_against_a_bench(turns, scale, agrees):
    # A bench whose Q term turns by a doubled angle or whose terms are twice the size must fail
    print(f"bench with the Q term turning {turns:g} times the error, {scale:g} times the size")
    rows = figures(columns(sweep(law=lambda point: rotated(point, turns, scale))))
    [group] = sensitivities(rows)
    per_degree, _ = predicted_sensitivities(TERM_I, TERM_Q)
    assert (compare(per_degree, group["sens_2f0_mv_per_deg"], "2f0 per degree") is None) is agrees


@pytest.mark.parametrize("ratio, agrees", [(TOLERANCE * 0.999, True), (TOLERANCE * 1.001, False),
                                           (1 / (TOLERANCE * 0.999), True), (1 / (TOLERANCE * 1.001), False)])
def test_tolerance_just_either_side(ratio, agrees):
    problem = compare(2.0, 2.0 * ratio, "2f0 per degree")
    assert (problem is None) is agrees
    if not agrees:
        assert f"outside {TOLERANCE} times" in problem


def test_zero_hand_figure_never_agrees():
    assert "the hand figure is zero" in compare(0.0, 2.0, "2f0 per dB")


def test_second_calculation_against_a_bench_folder(tmp_path, monkeypatch):
    # Stand in for the two ngspice runs with their hand-built segments
    for corner, turns in (("ss_hot_rclow", 2.0), ("tt", 4.0)):
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True)
        write(folder / DATA, columns(sweep(law=lambda point: rotated(point, turns))))

    def half(driven, points, corner, netlists, log):
        term = TERM_I if driven == "i" else TERM_Q
        parts = [Part(point, term * 10 ** (point.imbalance_db / 20)) for point in points]
        return phase_error.measure(columns(parts))

    monkeypatch.setattr(phase_error, "run_half", half)
    lines = []
    problems = phase_error.second(tmp_path / "runs", tmp_path, "ss_hot_rclow", 0.1, log=lines.append)
    print("\n".join(lines))
    assert problems == []
    assert any("hand rotation 2.408 mV/deg against the bench's 2.408" in line for line in lines)
    [problem] = phase_error.second(tmp_path / "runs", tmp_path, "tt", 0.1, log=lines.append)
    assert problem.startswith("2f0 per degree")


def test_second_calculation_without_the_bench_fails(tmp_path, capsys):
    code, out, _ = run(capsys, "--second", "--runs", tmp_path)
    assert code == 1
    assert out.startswith("FAIL") and "no data file" in out


# Plot

def test_plot_of_two_corners(tmp_path, capsys):
    for corner in ("tt", "ss_hot_rclow"):
        (tmp_path / corner).mkdir()
        write(tmp_path / corner / DATA, columns(sweep()))
    code, out, err = run(capsys, "--plot", tmp_path / "plot.png", "--runs", tmp_path)
    assert code == 0, err
    assert (tmp_path / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "ss_hot_rclow, tt" in out


def test_plot_of_an_empty_folder_fails(tmp_path, capsys):
    code, out, err = run(capsys, "--plot", tmp_path / "plot.png", "--runs", tmp_path)
    assert code == 1
    assert "no corner folder" in err
    assert not (tmp_path / "plot.png").exists()


@pytest.mark.xfail(strict=True, reason="the hand rotation of the I-only and Q-only 2f0 terms gives 2.00 times less 2f0 "
                                       "per degree than the bench at ss_hot_rclow and 100 mV; it leaves out any 2f0 that "
                                       "needs I and Q at once (listed in signoff/pending as ottprim:bench:phase_error)")
def test_hand_rotation_meets_the_bench():
    # Take the terms and the bench's sensitivity of the last run at ss_hot_rclow and 100 mV
    term_i = 67.660e-3 * cmath.exp(1j * math.radians(-88.89))
    term_q = 67.660e-3 * cmath.exp(1j * math.radians(91.11))
    per_degree, _ = phase_error.predicted_sensitivities(term_i, term_q)
    print(f"hand rotation {per_degree:.3f} mV/deg against the bench's 4.711")
    assert phase_error.compare(per_degree, 4.711, "2f0 per degree") is None


def hrr_log(folder, corner, phase_deg, balance_db, hrr_2f0_db=28.33, output_mv=66.63):
    # Write an hrr post log with one block at 100 mV and one at 400 mV
    path = folder / corner / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for amplitude in (100.0, 400.0):
        lines += [f"amplitude_mv = {amplitude:.4f}", f"out_4f0_mv = {output_mv:.4f}", f"hrr_2f0_db = {hrr_2f0_db:.4f}",
                  f"quad_phase_deg = {phase_deg:.4f}", f"quad_balance_db = {balance_db:.4f}"]
    path.write_text("\n".join(lines) + "\n")


def test_block_sensitivity_by_hand(tmp_path):
    hrr_log(tmp_path, "ss_hot_rclow", -0.5, -0.001, hrr_2f0_db=20.0, output_mv=50.0)
    per_degree, _ = phase_error.block_sensitivity(tmp_path, "ss_hot_rclow", 0.1, 1.0)
    assert per_degree == pytest.approx(5.0 / 0.5)


@pytest.mark.parametrize("phase, balance, message", [(-0.1, 0.0, "too small"), (-0.5, 0.3, "too much")])
def test_block_sensitivity_refuses_what_it_cannot_read(tmp_path, phase, balance, message):
    hrr_log(tmp_path, "ss_hot_rclow", phase, balance, hrr_2f0_db=20.0, output_mv=50.0)
    with pytest.raises(PhaseError, match=message):
        phase_error.block_sensitivity(tmp_path, "ss_hot_rclow", 0.1, 2.0)


def test_block_sensitivity_fails_without_its_run(tmp_path):
    with pytest.raises(PhaseError, match="no hrr run"):
        phase_error.block_sensitivity(tmp_path, "ss_hot_rclow", 0.1, 1.0)
    hrr_log(tmp_path, "ss_hot_rclow", -0.5, 0.0)
    with pytest.raises(PhaseError, match="not one"):
        phase_error.block_sensitivity(tmp_path, "ss_hot_rclow", 0.2, 1.0)
