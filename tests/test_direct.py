# Direct generation bench post-processing

import math

import numpy as np
import pytest

from ottprim.analysis import direct
from ottprim.analysis.direct import DC_LIMIT_PCT, FIGURES, DirectError, figures, main
from ottprim.analysis.settling import SettlingError

F0 = 50e6
OMEGA = 2 * math.pi * F0
STEP = 200e-12
SETTLE, RESETTLE = 300e-9, 150e-9
SPACING = 150e-9
LEVELS = (0.1, 0.2, 0.3, 0.4)


def table(normal=0.040, direct_peak=0.020, idd_normal=430e-6, idd_direct=430e-6, lengths=(600e-9, 450e-9, 450e-9, 450e-9)):
    """Four amplitude segments; both outputs carry f0 and 2f0 spurs besides their 4f0."""
    time = np.arange(round(sum(lengths) / STEP)) * STEP
    edges = np.cumsum(lengths)
    amp = np.select([time < edges[0], time < edges[1], time < edges[2]], LEVELS[:3], LEVELS[3])
    spurs = 0.003 * np.cos(OMEGA * time + 0.4) + 0.002 * np.cos(2 * OMEGA * time - 1.1)
    return dict(time=time, amp=amp,
                normal=normal * np.cos(4 * OMEGA * time + 0.3) + spurs,
                direct=direct_peak * np.cos(4 * OMEGA * time - 0.9) + spurs,
                idd_normal=np.full_like(time, idd_normal), idd_direct=np.full_like(time, idd_direct))


def write(path, data):
    names = list(data)
    columns = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_gain_matches_the_ratio_of_the_two_tones():
    # A hand calculation: 40 mV over 20 mV is 20 log10(2) = 6.0206 dB at every amplitude
    found = figures(table(), F0, 5, SETTLE, RESETTLE, SPACING, print)
    assert [result["amplitude_mv"] for result in found] == pytest.approx([100, 200, 300, 400])
    for result in found:
        assert result["out_4f0_mv"] == pytest.approx(40.0, rel=1e-6)
        assert result["direct_4f0_mv"] == pytest.approx(20.0, rel=1e-6)
        assert result["gain_4f0_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_gain_keeps_its_sign_when_direct_generation_wins():
    found = figures(table(normal=0.020, direct_peak=0.040), F0, 5, SETTLE, RESETTLE)
    assert all(result["gain_4f0_db"] == pytest.approx(-20 * math.log10(2), abs=1e-6) for result in found)


@pytest.mark.parametrize("larger", ["normal", "direct"])
def test_currents_just_past_the_limit_fail_in_either_order(larger):
    # Two currents whose difference over their mean is just past the limit
    ratio = (200 + DC_LIMIT_PCT * 1.01) / (200 - DC_LIMIT_PCT * 1.01)
    currents = dict(idd_normal=400e-6, idd_direct=400e-6)
    currents[f"idd_{larger}"] *= ratio
    with pytest.raises(DirectError, match="apart, more than"):
        figures(table(**currents), F0, 5, SETTLE, RESETTLE)


@pytest.mark.parametrize("larger", ["normal", "direct"])
def test_currents_just_inside_the_limit_pass_in_either_order(larger):
    ratio = (200 + DC_LIMIT_PCT * 0.99) / (200 - DC_LIMIT_PCT * 0.99)
    currents = dict(idd_normal=400e-6, idd_direct=400e-6)
    currents[f"idd_{larger}"] *= ratio
    found = figures(table(**currents), F0, 5, SETTLE, RESETTLE)
    sign = 1 if larger == "direct" else -1
    assert found[0]["dc_mismatch_pct"] == pytest.approx(sign * DC_LIMIT_PCT * 0.99, rel=1e-6)


def test_no_direct_tone_fails():
    with pytest.raises(DirectError, match="no 4f0"):
        figures(table(direct_peak=0.0) | dict(direct=np.zeros(len(table()["time"]))), F0, 5, SETTLE, RESETTLE)


def test_current_out_of_the_block_fails():
    with pytest.raises(DirectError, match="not positive"):
        figures(table(idd_direct=-430e-6), F0, 5, SETTLE, RESETTLE)


def test_short_settling_fails():
    with pytest.raises(SettlingError, match="fewer than two windows"):
        figures(table(lengths=(450e-9, 450e-9, 450e-9, 450e-9)), F0, 5, SETTLE, RESETTLE)


def test_main_prints_every_figure_per_amplitude(tmp_path, capsys):
    path = write(tmp_path / "direct.txt", table())
    assert main(["--data", str(path), "--settle", str(SETTLE), "--resettle", str(RESETTLE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[:len(FIGURES)]))
    assert len(lines) == 4 * (len(FIGURES) + 2 + len(direct.SETTLED))
    assert lines[3] == "gain_4f0_db = 6.0206"


def test_main_fails_on_a_missing_column(tmp_path, capsys):
    data = table()
    del data["idd_direct"]
    path = write(tmp_path / "direct.txt", data)
    assert main(["--data", str(path)]) == 1
    assert "no column idd_direct" in capsys.readouterr().err


def test_main_fails_on_a_garbled_line(tmp_path, capsys):
    path = write(tmp_path / "direct.txt", table())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["--data", str(path)]) == 1
    assert "direct:" in capsys.readouterr().err


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert main(["--data", str(tmp_path / "none.txt")]) == 1
    assert "no data file" in capsys.readouterr().err
