# Settling check of the windowed benches

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ottprim.analysis import direct, hrr, pnoise, settling
from ottprim.blocks import study
from ottprim.analysis.settling import HRR_STEP_DB, OUTPUT_STEP, SettlingError, changes, judge

F0 = 50e6
OMEGA = 2 * math.pi * F0
STEP = 200e-12
PERIODS = 5
SETTLE, RESETTLE = 300e-9, 150e-9
OUTPUT = 0.030


def hrr_table(length=800e-9, amplitude=0.1, spur=0.0003, decay=0.0, tau=150e-9, output_decay=0.0, step=STEP) -> dict:
    """One amplitude segment of the hrr bench's columns: 4f0 and an f0 spur, each with an optional decaying part."""
    time = np.arange(round(length / step) + 1) * step
    fade = np.exp(-time / tau)
    out = OUTPUT * (1 + output_decay * fade) * np.cos(4 * OMEGA * time) + (spur + decay * fade) * np.cos(OMEGA * time)
    table = {"time": time, "outp": 0.9 + out / 2, "outn": 0.9 - out / 2}
    for name, degrees in (("da", 0.0), ("tb", 0.0), ("ta", 90.0), ("db", 90.0)):
        swing = amplitude * np.cos(OMEGA * time + math.radians(degrees))
        table[name + "p"], table[name + "n"] = 1.2 + swing, 1.2 - swing
    table["da"] = table["db"] = np.full_like(time, 0.5)
    table["idd"] = np.full_like(time, 400e-6)
    table["iin"] = 4e-6 * np.cos(OMEGA * time)
    table["amp"] = np.full_like(time, amplitude)
    return table


def measure(table, settle=SETTLE, spacing=settling.TIME_CONSTANT):
    return hrr.figures(table, F0, PERIODS, settle, RESETTLE, spacing)


def figures(out=30.0, f0=40.0, second=40.0, third=40.0) -> dict:
    return dict(out_4f0_mv=out, hrr_f0_db=f0, hrr_2f0_db=second, hrr_3f0_db=third)


def test_decaying_offset_fails_naming_both_windows():
    # An f0 spur of 3 mV decaying with 150 ns over a settled 0.3 mV, 4f0 of 30 mV
    with pytest.raises(SettlingError, match=r"not settled at 100 mV: hrr_f0_db moved \+\d\.\d\d dB between the windows "
                                            r"\(\d\d\.\d\d then \d\d\.\d\d dB"):
        measure(hrr_table(decay=0.003))


def test_settled_decay_passes_and_reports_the_later_window():
    [result] = measure(hrr_table(length=2000e-9, decay=0.003))
    assert result["window_ns"] - result["early_window_ns"] == pytest.approx(settling.TIME_CONSTANT * 1e9)
    assert result["hrr_f0_db"] == pytest.approx(40.0, abs=0.05)
    assert result["early"]["hrr_f0_db"] < result["hrr_f0_db"]


def test_settled_waveform_passes():
    [result] = measure(hrr_table())
    assert result["hrr_f0_db"] == pytest.approx(40.0, abs=1e-6)
    assert result["early"]["out_4f0_mv"] == pytest.approx(result["out_4f0_mv"])


def test_decaying_output_fails():
    with pytest.raises(SettlingError, match=r"out_4f0_mv moved -\d\.\d\d %"):
        measure(hrr_table(output_decay=2.0))


@pytest.mark.parametrize("change", [HRR_STEP_DB + 0.01, -(HRR_STEP_DB + 0.01)])
def test_decay_just_past_half_a_db_fails_in_either_order(change):
    assert len(changes(figures(f0=30.0), figures(f0=30.0 + change))) == 1
    assert len(changes(figures(f0=30.0 + change), figures(f0=30.0))) == 1


@pytest.mark.parametrize("change", [HRR_STEP_DB - 0.01, -(HRR_STEP_DB - 0.01)])
def test_decay_just_inside_half_a_db_passes_in_either_order(change):
    assert changes(figures(third=30.0), figures(third=30.0 + change)) == []
    assert changes(figures(third=30.0 + change), figures(third=30.0)) == []


@pytest.mark.parametrize("ratio", [1 + OUTPUT_STEP + 1e-4, 1 / (1 + OUTPUT_STEP + 1e-4)])
def test_decay_just_past_one_percent_fails_in_either_order(ratio):
    assert len(changes(figures(out=30.0), figures(out=30.0 * ratio))) == 1
    assert len(changes(figures(out=30.0 * ratio), figures(out=30.0))) == 1


@pytest.mark.parametrize("ratio", [1 + OUTPUT_STEP - 1e-4, 1 - OUTPUT_STEP + 1e-4])
def test_decay_just_inside_one_percent_passes_in_either_order(ratio):
    assert changes(figures(out=30.0), figures(out=30.0 * ratio)) == []
    assert changes(figures(out=30.0 * ratio), figures(out=30.0)) == []


def test_decay_far_above_its_row_is_not_judged():
    # 2f0's row is 20 dB, so a spur at 36 dB is checked and one at 35 dB + 15 dB is not
    far = settling.ROWS_DB["hrr_2f0_db"] + settling.REACH_DB
    assert changes(figures(second=far), figures(second=far + 3)) == []
    assert len(changes(figures(second=far - 0.1), figures(second=far + 3))) == 1


def test_decay_of_each_chain_of_the_direct_bench():
    early = dict(out_4f0_mv=30.0, direct_4f0_mv=20.0)
    with pytest.raises(SettlingError, match="direct_4f0_mv moved"):
        judge(early, dict(early, direct_4f0_mv=20.3), "100 mV", outputs=direct.SETTLED, rows={})
    judge(early, dict(early, direct_4f0_mv=20.1), "100 mV", outputs=direct.SETTLED, rows={})


def test_decay_check_refuses_a_run_with_fewer_than_two_windows():
    with pytest.raises(SettlingError, match="fewer than two windows"):
        measure(hrr_table(length=450e-9))


def test_decay_check_refuses_windows_of_part_periods():
    with pytest.raises(SettlingError, match="not whole periods"):
        measure(hrr_table(step=300e-12))


def test_decay_check_refuses_windows_closer_than_the_spacing():
    with pytest.raises(SettlingError, match="closer than the coupling time constant"):
        measure(hrr_table(), spacing=settling.TIME_CONSTANT - 1e-9)


def test_decay_check_refuses_a_settling_time_longer_than_the_run():
    with pytest.raises(SettlingError, match="longer than the run"):
        measure(hrr_table(length=800e-9), settle=900e-9)


def test_decay_check_refuses_a_missing_or_garbled_file(tmp_path, capsys):
    assert hrr.main(["--data", str(tmp_path / "none.txt")]) == 1
    assert "no data file" in capsys.readouterr().err
    garbled = tmp_path / "hrr.txt"
    garbled.write_text("time outp\n0 1\n2e-10 x\n")
    assert hrr.main(["--data", str(garbled)]) == 1
    assert "not 2 numbers" in capsys.readouterr().err


def test_decay_check_of_the_command_line(tmp_path, capsys):
    table = hrr_table(decay=0.003)
    names = list(table)
    path = tmp_path / "hrr.txt"
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="% .8e",
               header="".join(f" {name:<15}" for name in names), comments="")
    assert hrr.main(["--data", str(path), "--settle", str(SETTLE)]) == 1
    assert "not settled at 100 mV" in capsys.readouterr().err


def pnoise_table(decay=0.0, length=3000e-9, step=250e-12) -> dict:
    """The pnoise bench's columns: a phase-jittered input and its fourth harmonic, with an optional decaying 4f0."""
    time = np.arange(round(length / step)) * step
    phase = np.repeat(np.random.default_rng(7).normal(0, 0.01, len(time) // 40 + 1), 40)[:len(time)]
    level = OUTPUT * (1 + decay * np.exp(-time / 150e-9))
    return dict(time=time, vin=0.6 * np.sin(OMEGA * time + phase), vout=level * np.sin(4 * (OMEGA * time + phase)))


def test_decay_at_the_start_of_the_phase_noise_window_fails():
    with pytest.raises(SettlingError, match="start of the phase-noise window: out_4f0_mv moved"):
        pnoise.measure(pnoise_table(decay=0.5), settle=300e-9)


def test_settled_phase_noise_window_passes_and_reports_both_windows():
    found = pnoise.measure(pnoise_table(decay=0.5), settle=1500e-9)
    assert found["out_4f0_mv"] == pytest.approx(30.0, rel=2e-3)
    assert found["early_out_4f0_mv"] == pytest.approx(30.0, rel=2e-3)
    assert found["pn_degradation_db"] == pytest.approx(12.04, abs=0.1)


def test_decay_check_refuses_a_phase_noise_window_too_short_for_two():
    with pytest.raises(SettlingError, match="fewer than two windows"):
        pnoise.measure(pnoise_table(length=580e-9), settle=400e-9, low=2e6, high=10e6)


def test_decay_of_a_small_spur_is_judged_by_the_row_of_the_run():
    # An HRR at f0 of 41 dB lies within 15 dB of the nominal 30 dB row but not of the 25 dB sample row
    early, late = figures(f0=41.0), figures(f0=41.6)
    assert len(changes(early, late, rows=settling.rows_of_run(None))) == 1
    assert len(changes(early, late, rows=settling.rows_of_run(""))) == 1
    assert changes(early, late, rows=settling.rows_of_run("7")) == []


def test_decay_check_takes_the_sample_rows_from_signoff_seed(tmp_path, capsys, monkeypatch):
    table = hrr_table(decay=0.003)
    names = list(table)
    path = tmp_path / "hrr.txt"
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="% .8e",
               header="".join(f" {name:<15}" for name in names), comments="")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert hrr.main(["--data", str(path), "--settle", str(SETTLE)]) == 1
    assert "rows of 25, 20, 30 dB" in capsys.readouterr().err


def test_decay_windows_of_the_study_are_those_of_the_signoff_bench():
    # The sizing study reads the hrr bench's data with the windows that sign-off's post script uses
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "quadrupler.toml").read_text())
    [bench] = [bench for bench in config["bench"] if bench["name"] == "hrr"]
    found = {name: float(value) for name, value in re.findall(r"--(\w+) (\S+)", bench["post"])}
    assert found == {"periods": study.POST["periods"], "settle": study.POST["settle"], "resettle": study.POST["resettle"],
                     "grid": study.GRID}
