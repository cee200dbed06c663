# HRR bench post-processing

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

from ottprim.analysis import hrr, settling
from ottprim.analysis.settling import SettlingError
from ottprim.analysis.hrr import CEILING_DB, FIGURES, HrrError, figures, main, ratio_db, wrap_degrees
from ottprim.analysis.spectrum import SpectrumError, read_table

ROOT = Path(__file__).resolve().parents[1]
F0 = 50e6
OMEGA = 2 * math.pi * F0

# 100 samples a period keeps the tests fast; one test runs the bench's 20 ps
STEP = 200e-12
PERIODS = 5
SETTLE, RESETTLE = 300e-9, 150e-9

# Common mode on both outputs and both gates of a pair, which the differences must cancel
COMMON = {1: 0.05, 2: 0.2, 4: 0.1}

# A few lines of a real ngspice wrdata file with wr_singlescale and wr_vecnames
NGSPICE = """\
 time            outp            v(b)            i(vm)           amp            
 0.00000000e+00  1.20000000e+00  0.00000000e+00  1.20000000e-03  1.00000000e-01 
 2.00000000e-11  1.20062831e+00  0.00000000e+00  1.20062831e-03  1.00000000e-01 
 4.00000000e-11  1.20125660e+00  0.00000000e+00  1.20125660e-03  1.00000000e-01 
"""


@dataclass
class Part:
    """One amplitude segment: its length and the tones of every column at f0 harmonics.

    Phasors are in volts or amperes and degrees, referred to t = 0. The I gates sit at 30
    degrees; `gates` rotates (degrees) and scales (dB) single gate pairs.
    """

    amplitude: float = 0.2
    length: float = 500e-9
    out: dict = field(default_factory=lambda: {4: (0.030, 20.0), 1: (0.0003, 70.0), 2: (0.0012, -40.0), 3: (0.0004, 10.0)})
    offset: float = 0.002
    gates: dict = field(default_factory=dict)
    d_a: tuple = (0.50, 0.08)
    d_b: tuple = (0.48, 0.05)
    idd: float = 320e-6
    iin: tuple = (4e-6, -80.0)


def tone(time, order, peak, degrees):
    return peak * np.cos(order * OMEGA * time + math.radians(degrees))


def pair(time, part, name, degrees):
    # Build a gate pair about 1.2 V with its differential tone at f0
    turn, gain_db = part.gates.get(name, (0.0, 0.0))
    difference = tone(time, 1, 2 * part.amplitude * 10 ** (gain_db / 20), degrees + turn)
    common = 1.2 + tone(time, 2, 0.03, 0.0)
    return common + difference / 2, common - difference / 2


def columns(parts, step=STEP) -> dict:
    """Every column of the bench's data file, each part holding its own tones."""
    ends = np.cumsum([round(part.length / step) for part in parts])
    time = np.arange(ends[-1] + 1) * step
    table = {name: np.zeros_like(time) for name in ("time",) + hrr.COLUMNS}
    table["time"] = time
    for index, part in enumerate(parts):
        first = 0 if index == 0 else ends[index - 1]
        last = ends[index] + 1 if index == len(parts) - 1 else ends[index]
        t = time[first:last]

        # Outputs
        difference = part.offset + sum(tone(t, order, *value) for order, value in part.out.items())
        common = 0.9 + sum(tone(t, order, peak, 15.0) for order, peak in COMMON.items())
        values = dict(outp=common + difference / 2, outn=common - difference / 2)

        # Gates, Q leading I by 90 degrees
        for name, degrees in (("dap", 30.0), ("tbp", 30.0), ("tap", 120.0), ("dbp", 120.0)):
            values[name], values[name[:-1] + "n"] = pair(t, part, name, degrees)

        # Tails, supply and input
        for name, (mean, dip) in (("da", part.d_a), ("db", part.d_b)):
            values[name] = mean - dip * np.cos(2 * OMEGA * t)
        values["idd"] = part.idd + tone(t, 2, 0.1 * part.idd, 0.0)
        values["iin"] = tone(t, 1, *part.iin)
        values["amp"] = np.full_like(t, part.amplitude)
        for name, value in values.items():
            table[name][first:last] = value
    return table


def write(path, table, names=None) -> Path:
    """The table as ngspice writes it: a header of names, then rows of nine-digit numbers."""
    names = names or list(table)
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="% .8e", header=header, comments="")
    return path


def bench(*parts, step=STEP) -> list:
    return figures(columns(list(parts), step), F0, PERIODS, SETTLE, RESETTLE)


def first(**changes) -> Part:
    return Part(length=800e-9, **changes)


def run(capsys, *arguments) -> tuple:
    # Run the command line and split what it printed
    code = main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def parse(text) -> list:
    # Group the printed figures by amplitude
    groups = []
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        if name == FIGURES[0]:
            groups.append({})
        groups[-1][name] = float(value)
    return groups


def test_harmonics_and_levels_of_one_segment():
    [result] = bench(first())
    assert result["amplitude_mv"] == pytest.approx(200.0)
    assert result["out_4f0_mv"] == pytest.approx(30.0, rel=1e-9)
    assert result["hrr_f0_db"] == pytest.approx(20 * math.log10(30 / 0.3))
    assert result["hrr_2f0_db"] == pytest.approx(20 * math.log10(30 / 1.2))
    assert result["hrr_3f0_db"] == pytest.approx(20 * math.log10(30 / 0.4))
    assert result["idd_ua"] == pytest.approx(320.0)
    assert result["offset_mv"] == pytest.approx(2.0)
    assert result["quad_phase_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["quad_balance_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["iin_f0_ua"] == pytest.approx(4.0)
    assert result["zin_ohm"] == pytest.approx(0.2 / 4e-6)


@pytest.mark.parametrize("order, limit", [(1, 30.0), (2, 20.0), (3, 30.0)])
@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_spur_just_either_side_of_its_limit(order, limit, margin):
    spur = 0.030 / 10 ** ((limit + margin) / 20)
    out = {4: (0.030, 20.0), 1: (1e-6, 0.0), 2: (1e-6, 0.0), 3: (1e-6, 0.0)}
    out[order] = (spur, 55.0)
    [result] = bench(first(out=out))
    found = result[f"hrr_{'' if order == 1 else order}f0_db"]
    assert found == pytest.approx(limit + margin, abs=1e-9)
    assert (found >= limit) is (margin > 0)


@pytest.mark.parametrize("peak_mv", [19.9, 20.1])
def test_output_just_either_side_of_its_limit(peak_mv):
    [result] = bench(first(out={4: (peak_mv / 1e3, -100.0), 2: (1e-4, 0.0)}))
    assert result["out_4f0_mv"] == pytest.approx(peak_mv, rel=1e-9)
    assert (result["out_4f0_mv"] >= 20.0) is (peak_mv > 20.0)


@pytest.mark.parametrize("spurs_mv", [(0.9, 2.4, 0.3), (0.3, 0.9, 2.4), (2.4, 0.3, 0.9)])
def test_unequal_spurs_land_on_their_own_harmonic(spurs_mv):
    out = {4: (0.024, 0.0)} | {order: (spur / 1e3, 33.0 * order) for order, spur in zip((1, 2, 3), spurs_mv)}
    [result] = bench(first(out=out))
    for order, spur in zip((1, 2, 3), spurs_mv):
        assert result[f"hrr_{'' if order == 1 else order}f0_db"] == pytest.approx(20 * math.log10(24 / spur))
    assert result["out_4f0_mv"] == pytest.approx(24.0, rel=1e-9)


def test_zero_spur_reads_as_the_ceiling():
    [result] = bench(first(out={4: (0.030, 0.0), 2: (0.001, 0.0)}))
    assert result["hrr_f0_db"] == CEILING_DB
    assert result["hrr_3f0_db"] == CEILING_DB
    assert result["hrr_2f0_db"] == pytest.approx(20 * math.log10(30))
    assert ratio_db(0.03, 0.0) == CEILING_DB
    assert ratio_db(0.0, 0.01) == -CEILING_DB
    assert ratio_db(0.0, 0.0) == 0.0


@pytest.mark.parametrize("turn, gain_db", [(0.3, 0.04), (-0.3, -0.04), (0.3, -0.04), (-0.3, 0.04)])
def test_quadrature_error_of_both_signs(turn, gain_db):
    gates = {name: (turn, gain_db) for name in ("tap", "dbp")}
    [result] = bench(first(gates=gates))
    assert result["quad_phase_deg"] == pytest.approx(turn, abs=1e-6)
    assert result["quad_balance_db"] == pytest.approx(gain_db, abs=1e-6)


@pytest.mark.parametrize("name, sign", [("tap", 1), ("dbp", 1), ("dap", -1), ("tbp", -1)])
def test_each_gate_pair_counts_half_on_its_own_side(name, sign):
    # Turning one pair of two by 0.6 degrees turns their mean by exactly 0.3
    [turned] = bench(first(gates={name: (0.6, 0.0)}))
    assert turned["quad_phase_deg"] == pytest.approx(sign * 0.3, abs=1e-6)
    [scaled] = bench(first(gates={name: (0.0, 0.1)}))
    expected = 20 * math.log10((1 + 10 ** (0.1 / 20)) / 2)
    assert scaled["quad_balance_db"] == pytest.approx(sign * expected, abs=1e-6)


def test_wrap_degrees():
    assert wrap_degrees(-180.0) == 180.0
    assert wrap_degrees(180.0) == 180.0
    assert wrap_degrees(190.0) == pytest.approx(-170.0)
    assert wrap_degrees(-270.3) == pytest.approx(89.7)
    assert wrap_degrees(0.3) == pytest.approx(0.3)


def test_q_lagging_reads_as_half_a_turn():
    [result] = bench(first(gates={"tap": (180.0, 0.0), "dbp": (180.0, 0.0)}))
    assert abs(result["quad_phase_deg"]) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("d_a, d_b, lower", [((0.50, 0.10), (0.45, 0.02), 0.40), ((0.45, 0.02), (0.50, 0.10), 0.40),
                                             ((0.52, 0.05), (0.50, 0.01), 0.47)])
def test_d_minimum_from_unequal_halves(d_a, d_b, lower):
    [result] = bench(first(d_a=d_a, d_b=d_b))
    assert result["d_a_mean_v"] == pytest.approx(d_a[0])
    assert result["d_a_min_v"] == pytest.approx(d_a[0] - d_a[1])
    assert result["d_b_mean_v"] == pytest.approx(d_b[0])
    assert result["d_b_min_v"] == pytest.approx(d_b[0] - d_b[1])
    assert result["d_min_v"] == pytest.approx(lower)


def test_negative_offset_prints_as_its_size():
    [result] = bench(first(offset=-0.0031))
    assert result["offset_mv"] == pytest.approx(3.1)


def test_each_step_reads_its_own_window_in_amplitude_order():
    # Steps falling, each with its own output, current, input draw and tail swing
    parts = [first(amplitude=0.4)] + [Part(amplitude=level) for level in (0.1, 0.3, 0.2)]
    parts = [replace(part, out={4: (0.1 * part.amplitude, 0.0), 2: (0.001 * part.amplitude, 0.0)},
                     idd=1e-3 * part.amplitude, iin=(2e-5 * part.amplitude, 0.0),
                     d_a=(0.5, 0.2 * part.amplitude), d_b=(0.5, 0.1 * part.amplitude)) for part in parts]
    results = bench(*parts)
    assert [result["amplitude_mv"] for result in results] == pytest.approx([100, 200, 300, 400])
    for result in results:
        level = result["amplitude_mv"] / 1e3
        assert result["out_4f0_mv"] == pytest.approx(100 * level)
        assert result["hrr_2f0_db"] == pytest.approx(40.0)
        assert result["idd_ua"] == pytest.approx(1e3 * level)
        assert result["zin_ohm"] == pytest.approx(5e4)
        assert result["d_a_min_v"] == pytest.approx(0.5 - 0.2 * level)
        assert result["d_min_v"] == pytest.approx(0.5 - 0.2 * level)
        assert result["d_b_min_v"] == pytest.approx(0.5 - 0.1 * level)


def test_edge_samples_between_steps_belong_to_the_next_segment():
    table = columns([first(amplitude=0.1), Part(amplitude=0.3)])
    step = int(round(800e-9 / STEP))
    table["amp"][step:step + 3] = (0.15, 0.2, 0.25)
    results = figures(table, F0, PERIODS, SETTLE, RESETTLE)
    assert [result["amplitude_mv"] for result in results] == pytest.approx([100, 300])


def test_edge_outside_its_step_fails():
    table = columns([first(amplitude=0.1), Part(amplitude=0.3)])
    step = int(round(800e-9 / STEP))
    table["amp"][step:step + 2] = (0.05, 0.2)
    with pytest.raises(HrrError, match="leave the step"):
        figures(table, F0, PERIODS, SETTLE, RESETTLE)


def test_ramp_has_no_segment():
    table = columns([first()])
    table["amp"] = np.linspace(0.1, 0.4, len(table["amp"]))
    with pytest.raises(HrrError, match="no segment"):
        figures(table, F0, PERIODS, SETTLE, RESETTLE)


def test_short_first_segment_fails_naming_amplitude_and_times():
    with pytest.raises(SettlingError, match=r"100 mV: fewer than two windows.*start at 250\.0 ns, before 300\.0 ns"):
        bench(Part(amplitude=0.1, length=450e-9), Part(amplitude=0.2))


def test_short_later_segment_fails_naming_amplitude_and_times():
    with pytest.raises(SettlingError, match=r"300 mV: fewer than two windows.*start at 940\.2 ns, before 950\.0 ns"):
        bench(first(amplitude=0.1), Part(amplitude=0.3, length=340e-9))


def test_segment_that_just_holds_both_windows_passes():
    gap = math.ceil(settling.TIME_CONSTANT * F0) / F0
    results = bench(first(amplitude=0.1), Part(amplitude=0.2, length=RESETTLE + gap + PERIODS / F0))
    assert len(results) == 2
    assert results[1]["window_ns"] - results[1]["early_window_ns"] == pytest.approx(gap * 1e9)


def test_not_whole_periods_fails():
    with pytest.raises(SettlingError, match="not whole periods"):
        figures(columns([first()]), 49e6, PERIODS, SETTLE, RESETTLE)
    with pytest.raises(SettlingError, match="not whole periods"):
        bench(first(), step=300e-12)


def test_uneven_steps_fail():
    table = columns([first()])
    table["time"][100] += STEP / 3
    with pytest.raises(HrrError, match="uneven"):
        figures(table, F0, PERIODS, SETTLE, RESETTLE)


def test_uneven_steps_pass_through_the_spline_grid(tmp_path, capsys):
    # Drop a third of the time points over most of the run, as an adaptive step would leave them
    table = columns([first()])
    index = np.arange(len(table["time"]))
    keep = ~((index % 3 == 1) & (index > 100) & (index < len(index) - 100))
    path = write(tmp_path / "hrr.txt", {name: values[keep] for name, values in table.items()})

    # Read it without and with the grid
    code, _, err = run(capsys, "--data", path, "--settle", SETTLE, "--resettle", RESETTLE)
    assert code == 1 and "uneven" in err
    code, out, err = run(capsys, "--data", path, "--settle", SETTLE, "--resettle", RESETTLE, "--grid", STEP / 4)
    assert code == 0, err
    assert "cubic spline" in err
    [result] = parse(out)
    assert result["out_4f0_mv"] == pytest.approx(30.0, rel=1e-4)
    assert result["hrr_f0_db"] == pytest.approx(40.0, abs=0.01)
    assert run(capsys, "--data", path, "--grid", 0)[0] == 2


def test_non_positive_idd_fails():
    with pytest.raises(HrrError, match="idd"):
        bench(first(idd=-320e-6))


def test_read_real_ngspice_lines():
    table = read_table(NGSPICE)
    assert list(table) == ["time", "outp", "v(b)", "i(vm)", "amp"]
    assert table["time"] == pytest.approx([0.0, 2e-11, 4e-11])
    assert table["outp"][1] == 1.20062831
    assert table["i(vm)"][2] == 1.2012566e-03
    assert table["amp"] == pytest.approx([0.1] * 3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (" time outp\n", "no rows"),
    (" time outp\n 0 1\n 2e-11 x\n", "line 3"),
    (" time outp\n 0 1\n 2e-11\n", "line 3"),
    (" time outp\n 0 1 2\n", "line 2"),
    (" 0 1\n 2e-11 1\n", "wr_vecnames"),
    (" time outp time amp\n 0 1 0 2\n", "wr_singlescale"),
    (" outp time\n 1 0\n", "not time"),
    (" time outp\n 0 nan\n", "not finite"),
])
def test_read_table_refuses_bad_text(text, message):
    with pytest.raises(SpectrumError, match=message):
        read_table(text)


def test_command_prints_every_figure_of_every_amplitude(tmp_path, capsys):
    parts = [first(amplitude=0.1)] + [Part(amplitude=level) for level in (0.2, 0.3, 0.4)]
    path = write(tmp_path / "hrr.txt", columns(parts))
    code, out, err = run(capsys, "--data", path, "--periods", PERIODS, "--settle", SETTLE, "--resettle", RESETTLE)
    assert code == 0, err
    assert "hrr: read 11501 samples, 4 segments" in err
    groups = parse(out)
    reported = list(FIGURES) + ["window_ns", "early_window_ns"] + [settling.EARLY + name for name in hrr.SETTLED]
    assert [list(group) for group in groups] == [reported] * 4
    assert [group["amplitude_mv"] for group in groups] == [100, 200, 300, 400]
    assert groups[0]["hrr_2f0_db"] == pytest.approx(20 * math.log10(30 / 1.2), abs=1e-4)


def test_command_reads_columns_by_name_in_any_order(tmp_path, capsys):
    table = columns([first()])
    names = ["time"] + sorted(hrr.COLUMNS, reverse=True) + ["v(extra)"]
    table["v(extra)"] = np.zeros_like(table["time"])
    code, out, err = run(capsys, "--data", write(tmp_path / "hrr.txt", table, names), "--settle", SETTLE)
    assert code == 0, err
    [group] = parse(out)
    assert group["out_4f0_mv"] == pytest.approx(30.0, abs=1e-4)
    assert group["d_min_v"] == pytest.approx(0.42, abs=1e-4)


def test_command_takes_the_file_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path / "hrr.txt", columns([first()]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run(capsys, "--settle", SETTLE)
    assert code == 0, err
    assert len(parse(out)) == 1


def test_one_step_where_four_are_expected_is_one_segment(tmp_path, capsys):
    path = write(tmp_path / "hrr.txt", columns([Part(amplitude=0.3, length=2.3e-6)]))
    code, out, err = run(capsys, "--data", path, "--periods", PERIODS, "--settle", SETTLE, "--resettle", RESETTLE)
    assert code == 0, err
    [group] = parse(out)
    assert group["amplitude_mv"] == 300


def refused(capsys, *arguments) -> str:
    # Expect a failure with one error line and no figures
    code, out, err = run(capsys, *arguments)
    assert code != 0
    assert out == ""
    lines = err.splitlines()
    assert lines and all(line.startswith("hrr: ") for line in lines)
    return lines[-1]


@pytest.mark.parametrize("text, message", [("", "empty"), (" time outp\n 0 1\n 1 x y\n", "line 3")])
def test_command_refuses_empty_and_garbled_files(tmp_path, capsys, text, message):
    path = tmp_path / "hrr.txt"
    path.write_text(text)
    assert message in refused(capsys, "--data", path)


def test_command_refuses_missing_column(tmp_path, capsys):
    table = columns([first()])
    names = [name for name in table if name != "iin"]
    assert "no column iin" in refused(capsys, "--data", write(tmp_path / "hrr.txt", table, names))


def test_command_refuses_missing_file_and_no_signoff_dir(tmp_path, capsys, monkeypatch):
    assert "no data file" in refused(capsys, "--data", tmp_path / "absent.txt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR" in refused(capsys)


def test_command_refuses_short_window_and_bad_arguments(tmp_path, capsys):
    path = write(tmp_path / "hrr.txt", columns([first(amplitude=0.1), Part(amplitude=0.2, length=340e-9)]))
    assert "200 mV: fewer than two windows" in refused(capsys, "--data", path, "--settle", SETTLE, "--resettle", RESETTLE)
    assert "--periods" in refused(capsys, "--data", path, "--periods", 0)
    assert "hrr: " in refused(capsys, "--data", path, "--periods", "ten")


@pytest.mark.parametrize("step", [20e-12, 25e-12])
def test_bench_step_and_window(tmp_path, capsys, step):
    parts = [first(amplitude=0.1)] + [Part(amplitude=level) for level in (0.2, 0.3, 0.4)]
    path = write(tmp_path / "hrr.txt", columns(parts, step))
    code, out, err = run(capsys, "--data", path, "--periods", PERIODS, "--settle", SETTLE, "--resettle", RESETTLE)
    assert code == 0, err
    groups = parse(out)
    assert [group["amplitude_mv"] for group in groups] == [100, 200, 300, 400]
    assert all(group["hrr_f0_db"] == pytest.approx(40.0, abs=1e-4) for group in groups)


def test_post_script_imports_this_checkout(tmp_path):
    # A decoy package on PYTHONPATH must not be the one imported
    decoy = tmp_path / "decoy" / "ottprim"
    decoy.mkdir(parents=True)
    (decoy / "__init__.py").write_text("raise ImportError('the decoy package was imported')\n")
    write(tmp_path / "hrr.txt", columns([first()]))
    environment = dict(os.environ, PYTHONPATH=str(decoy.parent), SIGNOFF_DIR=str(tmp_path))
    for folder in (ROOT, tmp_path):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "hrr_post.py"), "--periods", str(PERIODS),
                               "--settle", str(SETTLE), "--resettle", str(RESETTLE)], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        assert len(parse(done.stdout)) == 1
        assert "hrr: read" in done.stderr


def test_no_amplitude_fails():
    # An amplitude list with nothing in it leaves amp at zero throughout
    table = columns([first()])
    table["amp"] = np.zeros(len(table["amp"]))
    with pytest.raises(HrrError, match="not positive"):
        figures(table, F0, PERIODS, SETTLE, RESETTLE)
