# Start-up and drift of the quadrupler

import math

import numpy as np
import pytest

from ottprim.analysis import startup
from ottprim.analysis.startup import StartupError, main, measure

F0 = 50e6
STEP = 250e-12
OUTPUT = 0.040


def table(tau=100e-9, drift=0.0, length=3e-6, idd=440e-6, current_drift=0.0, step=STEP) -> dict:
    """A 4f0 that rises as 1 - exp(-t/tau), times a slow linear drift over the run, and a supply current."""
    time = np.arange(round(length / step) + 1) * step
    level = OUTPUT * (1 - np.exp(-time / tau)) * (1 + drift * time / length)
    out = level * np.cos(4 * 2 * math.pi * F0 * time) + 0.002 * np.cos(2 * math.pi * F0 * time)
    return dict(time=time, outp=0.9 + out / 2, outn=0.9 - out / 2, idd=idd * (1 + current_drift * time / length))


def test_start_up_of_an_exponential_by_hand():
    # Within 1 % when exp(-t/tau) < 0.01, t = tau ln 100 = 460.5 ns; a 100 ns window holds the
    # rise's mean, so the first window in the band ends within one window after that
    found = measure(table(tau=100e-9))
    assert 460.5 <= found["startup_ns"] <= 460.5 + 100 + 20
    assert found["out_4f0_mv"] == pytest.approx(40.0, rel=1e-4)
    assert found["drift_4f0_pct"] == pytest.approx(0.0, abs=0.01)


def test_start_up_doubles_with_the_time_constant():
    fast, slow = measure(table(tau=100e-9))["startup_ns"], measure(table(tau=200e-9))["startup_ns"]
    assert slow - fast == pytest.approx(460.5, abs=40)


def linear_drift_pct(drift, length=3e-6, window=100e-9, start=1e-6) -> float:
    # A linear drift's mean over the last window against its mean over the window at `start`
    return 100 * ((1 + drift * (length - window / 2) / length) / (1 + drift * (start + window / 2) / length) - 1)


def test_drift_of_both_signs_is_read_with_its_sign():
    assert measure(table(drift=0.03))["drift_4f0_pct"] == pytest.approx(linear_drift_pct(0.03), abs=0.01)
    assert measure(table(drift=-0.03))["drift_4f0_pct"] == pytest.approx(linear_drift_pct(-0.03), abs=0.01)
    assert measure(table(current_drift=0.02))["drift_idd_pct"] == pytest.approx(linear_drift_pct(0.02), abs=0.01)
    assert measure(table(current_drift=-0.02))["drift_idd_pct"] == pytest.approx(linear_drift_pct(-0.02), abs=0.01)


def test_a_run_that_never_settles_fails():
    with pytest.raises(StartupError, match="never settles"):
        measure(table(drift=0.2))


def test_a_run_too_short_for_the_drift_fails():
    with pytest.raises(StartupError, match="too soon"):
        measure(table(length=1.5e-6))


def test_windows_of_part_periods_fail():
    with pytest.raises(StartupError, match="not whole periods"):
        measure(table(step=300e-12))


def test_command_prints_every_figure(tmp_path, capsys):
    data = table()
    path = tmp_path / "startup.txt"
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="% .8e",
               header="".join(f" {name:<15}" for name in names), comments="")
    assert main(["--data", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == list(startup.FIGURES)


def test_command_refuses_missing_and_garbled_files(tmp_path, capsys):
    assert main(["--data", str(tmp_path / "none.txt")]) == 1
    assert "no data file" in capsys.readouterr().err
    path = tmp_path / "startup.txt"
    path.write_text("time outp outn idd\n0 1 1 x\n")
    assert main(["--data", str(path)]) == 1
    assert "startup:" in capsys.readouterr().err
