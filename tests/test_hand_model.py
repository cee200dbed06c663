# Hand model against transients

import cmath
import math

import numpy as np
import pytest

from ottprim.analysis import hand_model

FOUR = 5.0
MIXED = 1.4 * cmath.exp(1j * math.radians(100))
DOUBLE = 0.45 * cmath.exp(-1j * math.radians(90))


def rows(phases):
    # Build sweep rows from known terms
    return [{"phase": phase, "4wRF": FOUR, "2wRF+wLO": MIXED * cmath.exp(1j * math.radians(phase)),
             "2wLO": DOUBLE * cmath.exp(2j * math.radians(phase))} for phase in phases]


def expected_best():
    grid = np.radians(np.arange(0, 360, 0.01))
    total = np.abs(FOUR + MIXED * np.exp(1j * grid) + DOUBLE * np.exp(2j * grid))
    return math.degrees(grid[np.argmax(total)]), total.max()


def test_alignment_finds_the_best_phase_in_either_order():
    best, peak = expected_best()
    for phases in (range(0, 360, 30), range(330, -1, -30)):
        found = hand_model.alignment(rows(list(phases)))
        assert found["best_phase"] == pytest.approx(best, abs=0.3)
        assert found["best"] == pytest.approx(peak, rel=1e-4)
        assert found["fitted"]["2wLO"] == pytest.approx(DOUBLE)
        assert max(found["spread"].values()) == pytest.approx(1.0)


def test_alignment_reports_a_magnitude_that_moves():
    uneven = rows(range(0, 360, 30))
    uneven[3]["2wLO"] *= 1.5
    assert hand_model.alignment(uneven)["spread"]["2wLO"] == pytest.approx(1.5)
    uneven = rows(range(0, 360, 30))
    uneven[8]["2wLO"] /= 1.5
    assert hand_model.alignment(uneven)["spread"]["2wLO"] == pytest.approx(1.5)


def test_decibels_sense():
    assert hand_model.decibels(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert hand_model.decibels(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


def test_hand_model_tracks_the_test_circuit_within_3_db():
    # Runs the operating point, two sweeps and four transients in ngspice, about 30 s
    model = hand_model.setup()
    for row in hand_model.alpha_study(model, workers=2):
        assert abs(row["error_db"]) <= hand_model.LIMIT_DB, row
