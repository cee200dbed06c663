# Power-series fit of the drain current

import numpy as np
import pytest

from ottprim.analysis import coefficients
from ottprim.analysis.coefficients import Bias, FitError, fit, read_table

BIAS = Bias(0.75, 0.8, -0.45)
KNOWN = {(1, 0, 0): 1.7e-3, (2, 0, 0): 1.5e-2, (3, 0, 0): 6.3e-2, (4, 0, 0): 2.0e-2, (0, 1, 0): 2.2e-5,
         (1, 1, 0): 3.9e-4, (2, 1, 0): 2.7e-3, (3, 1, 0): 5.8e-3, (0, 0, 1): 3.1e-4, (1, 0, 1): 5.3e-3,
         (2, 0, 1): 3.3e-2, (5, 0, 0): 0.3, (6, 0, 0): -0.8, (4, 1, 0): 0.02}


def sweep_text(known=KNOWN, span=0.04):
    # Write a wrdata table of a known polynomial about the bias
    grid = np.linspace(-span, span, 11)
    body = np.linspace(-span, span, 7)
    lines = [" v-sweep v(g) v(d) v(b) drain"]
    for z in body:
        for y in grid:
            for x in grid:
                current = 1e-4 + sum(value * x ** a * y ** b * z ** c for (a, b, c), value in known.items())
                lines.append(f" {BIAS.vds + y:.12e} {BIAS.vgs + x:.12e} {BIAS.vds + y:.12e} {BIAS.vbs + z:.12e} {current:.12e}")
    return "\n".join(lines)


def test_fit_recovers_known_coefficients_despite_higher_orders():
    found = fit(read_table(sweep_text()), BIAS)
    for powers, value in KNOWN.items():
        if sum(powers) <= 4:
            assert found[powers] == pytest.approx(value, rel=1e-6, abs=1e-12), powers
    assert found[(0, 2, 0)] == pytest.approx(0.0, abs=1e-9)
    assert all(sum(powers) <= 4 for powers in found)


def test_fit_tells_a_doubled_coefficient_apart():
    doubled = {**KNOWN, (4, 0, 0): 2 * KNOWN[(4, 0, 0)]}
    assert fit(read_table(sweep_text(doubled)), BIAS)[(4, 0, 0)] == pytest.approx(4.0e-2, rel=1e-6)


def test_missing_and_garbled_sweeps_fail():
    with pytest.raises(FitError, match="no data"):
        read_table("")
    with pytest.raises(FitError, match="no data"):
        read_table(None)
    text = sweep_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    with pytest.raises(FitError, match="not numbers"):
        read_table("\n".join(text))
    with pytest.raises(FitError, match="columns"):
        read_table("\n".join(line + " 1.0" for line in sweep_text().splitlines()[1:]))
    with pytest.raises(FitError, match="too few"):
        read_table("\n".join(sweep_text().splitlines()[:60]))


def test_sweep_beyond_the_span_fails():
    with pytest.raises(FitError, match="beyond the span"):
        fit(read_table(sweep_text(span=0.05)), BIAS, span=0.04)


def test_deck_sweeps_every_body_voltage():
    deck = coefficients.render(coefficients.Device(60.0, 0.3, 6), BIAS)
    assert deck.count("alter vb dc =") == coefficients.BODY_POINTS
    assert "w=60.0 l=0.3 nf=6" in deck
    assert " m=" not in deck
