# Phase noise bench post-processing

import math
import shutil
import subprocess

import numpy as np
import pytest

from ottprim.analysis import pnoise
from ottprim.analysis.pnoise import FIGURES, PnoiseError, main, measure

F0 = 50e6
STEP = 100e-12
STOP = 2800e-9

# Sinusoidal phase modulation of a known index at an offset inside the 1 to 10 MHz band,
# chosen on a line of the 2.4 us window
INDEX = 0.01
OFFSET = 2.5e6


def table(index_in=INDEX, index_out=4 * INDEX, stop=STOP, step=STEP):
    """A pure sine with phase modulation at the input, and at the output its fourth harmonic with spurs."""
    time = np.arange(round(stop / step) + 1) * step
    phase = 2 * math.pi * F0 * time
    modulation = np.sin(2 * math.pi * OFFSET * time)
    vin = 0.6 * np.sin(phase + index_in * modulation)
    vout = (0.04 * np.sin(4 * phase + index_out * modulation + 0.7) + 0.002 * np.sin(phase + 0.3)
            + 0.003 * np.sin(2 * phase - 1.2) + 0.001 * np.sin(3 * phase))
    return dict(time=time, vin=vin, vout=vout)


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")
    return path


def test_known_modulation_reads_back_by_hand():
    # By hand, sinusoidal phase modulation of index b holds b^2 / 2 of mean-square phase at its offset
    found = measure(table())
    print(found)
    assert found["phase_in_mrad"] == pytest.approx(1e3 * INDEX / math.sqrt(2), rel=0.02)
    assert found["phase_out_mrad"] == pytest.approx(4e3 * INDEX / math.sqrt(2), rel=0.02)
    assert found["pn_degradation_db"] == pytest.approx(20 * math.log10(4), abs=0.05)


def test_a_factor_of_two_in_the_index_shows_as_six_db():
    found = measure(table(index_out=2 * INDEX))
    assert found["pn_degradation_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("larger", ["vin", "vout"])
def test_ratio_keeps_its_sign_in_either_order(larger):
    indices = dict(index_in=INDEX, index_out=INDEX / 2) if larger == "vin" else dict(index_in=INDEX / 2, index_out=INDEX)
    found = measure(table(**indices))
    assert found["pn_degradation_db"] == pytest.approx(20 * math.log10(2) * (1 if larger == "vout" else -1), abs=0.05)


def test_modulation_outside_the_band_is_left_out():
    # Taking out the slope leaves a few percent of the line spread over the others
    found = measure(table(), low=3e6, high=10e6)
    assert found["phase_in_mrad"] < 0.05 * 1e3 * INDEX


def test_input_without_phase_noise_fails():
    with pytest.raises(PnoiseError, match="no phase noise"):
        measure(table(index_in=0.0))


def test_short_data_fails():
    with pytest.raises(PnoiseError, match="before the settling time"):
        measure(table(stop=300e-9))


def test_band_past_half_of_f0_fails():
    with pytest.raises(PnoiseError, match="must lie between"):
        measure(table(), low=1e6, high=30e6)


def test_uneven_time_fails():
    data = table()
    data["time"] = data["time"].copy()
    data["time"][100] += 0.3 * STEP
    with pytest.raises(PnoiseError, match="uneven"):
        measure(data)


def test_main_prints_every_figure(tmp_path, capsys):
    path = write(tmp_path / "pnoise.txt", table())
    assert main(["--data", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES)


def test_main_fails_on_a_missing_column(tmp_path, capsys):
    data = table()
    del data["vout"]
    assert main(["--data", str(write(tmp_path / "pnoise.txt", data))]) == 1
    assert "no column vout" in capsys.readouterr().err


def test_main_fails_on_a_garbled_line(tmp_path, capsys):
    path = write(tmp_path / "pnoise.txt", table())
    lines = path.read_text().splitlines()
    lines[50] = "0.1 garbled"
    path.write_text("\n".join(lines) + "\n")
    assert main(["--data", str(path)]) == 1
    assert "pnoise:" in capsys.readouterr().err


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_sine_with_known_modulation(tmp_path):
    # A second method: ngspice itself draws the modulated sine and its fourth harmonic
    deck = f"""* phase-modulated sine
Bin vin 0 V = 0.6*sin(2*pi*{F0}*time + {INDEX}*sin(2*pi*{OFFSET}*time))
Bout vout 0 V = 0.04*sin(4*(2*pi*{F0}*time + {INDEX}*sin(2*pi*{OFFSET}*time)))
Rin vin 0 1k
Rout vout 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 100p {STOP} 0 100p
linearize v(vin) v(vout)
let vin = v(vin)
let vout = v(vout)
wrdata pnoise.txt vin vout
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    print("pnoise: running ngspice on a modulated sine", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    found = measure(pnoise.read_columns(tmp_path / "pnoise.txt", pnoise.COLUMNS, PnoiseError))
    print(found)
    assert found["phase_in_mrad"] == pytest.approx(1e3 * INDEX / math.sqrt(2), rel=0.03)
    assert found["pn_degradation_db"] == pytest.approx(20 * math.log10(4), abs=0.1)
