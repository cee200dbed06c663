# Amplitude bench: figures per amplitude, the ranges where each row holds, and the plot

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ottprim.analysis import amplitude, hrr, settling
from ottprim.analysis.amplitude import (JUDGED_MV, NOWHERE_MV, PREFIX, WINDOWS, AmplitudeError, check_sweep, main,
                                        ranges, rows)
from test_hrr import STEP, Part, columns, write

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "amplitude.sp"

# The bench's sweep: 50 to 450 mV in steps of 25 mV
SWEEP_MV = [50 + 25 * step for step in range(17)]
FIRST_LENGTH, LATER_LENGTH = 960e-9, 660e-9

# Figures of a point that holds every row with room to spare
GOOD = dict(out_4f0_mv=30.0, hrr_f0_db=40.0, hrr_2f0_db=28.0, hrr_3f0_db=37.5, idd_ua=320.0)
SPURS = {"hrr_f0_db": 1, "hrr_2f0_db": 2, "hrr_3f0_db": 3}
FIGURE_OF = {"out_4f0": "out_4f0_mv", "hrr_f0": "hrr_f0_db", "hrr_2f0": "hrr_2f0_db", "hrr_3f0": "hrr_3f0_db",
             "core_current": "idd_ua"}
LIMIT = {"out_4f0": 20.0, "hrr_f0": 30.0, "hrr_2f0": 20.0, "hrr_3f0": 30.0, "core_current": 500.0}


def point(amplitude_mv, index, **figures) -> Part:
    """One amplitude segment whose output gives the figures asked for, the others as GOOD."""
    wanted = GOOD | figures
    output = wanted["out_4f0_mv"] / 1e3
    out = {4: (output, 20.0)}
    for name, order in SPURS.items():
        out[order] = (output / 10 ** (wanted[name] / 20), 35.0 * order)
    return Part(amplitude=amplitude_mv / 1e3, length=FIRST_LENGTH if index == 0 else LATER_LENGTH, out=out,
                idd=wanted["idd_ua"] * 1e-6)


def table(changes=None, sweep=SWEEP_MV) -> dict:
    """Columns of a sweep; `changes` maps an amplitude in mV to the figures that differ from GOOD."""
    changes = changes or {}
    return columns([point(level, index, **changes.get(level, {})) for index, level in enumerate(sweep)], STEP)


def sweep_ranges(changes=None, sweep=SWEEP_MV) -> dict:
    results = hrr.figures(table(changes, sweep), **WINDOWS)
    return {found.row.name: found for found in ranges(results, rows())}


def outside(row, margin):
    # The row's figure just outside its limit, or just inside for a negative margin
    if row == "core_current":
        return {FIGURE_OF[row]: LIMIT[row] + margin}
    return {FIGURE_OF[row]: LIMIT[row] - margin}


def run(capsys, *arguments) -> tuple:
    # Run the command line and split what it printed
    code = main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def parse(text) -> dict:
    # Every printed figure, name to the list of its values in order
    found = {}
    for line in text.splitlines():
        name, value = (part.strip() for part in line.split("="))
        found.setdefault(name, []).append(float(value))
    return found


def refused(capsys, *arguments) -> str:
    # Expect a failure with error lines only and no figures
    code, out, err = run(capsys, *arguments)
    assert code != 0
    assert out == ""
    lines = err.splitlines()
    assert lines and all(line.startswith("amplitude: ") for line in lines)
    return lines[-1]


# Deck against post

def seconds(word) -> float:
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_deck_schedule_matches_the_post():
    print("reading the schedule of benches/amplitude.sp")
    text = DECK.read_text()
    params = {name: value for line in text.splitlines() if line.startswith(".param ")
              for name, value in re.findall(r"(\w+)=(\S+)", line)}
    levels = [float(params[f"a{index}"]) * 1e3 for index in range(1, 18)]
    steps = [seconds(params[f"t{index}"]) for index in range(1, 17)]
    assert levels == pytest.approx(SWEEP_MV)
    assert "a18" not in params and "t17" not in params
    assert steps == pytest.approx([FIRST_LENGTH + LATER_LENGTH * index for index in range(16)])
    assert seconds(params["tstop"]) == pytest.approx(steps[-1] + LATER_LENGTH)
    assert seconds(params["ramp"]) == pytest.approx(2 / WINDOWS["f0"])

    # Each segment holds its settling, the gap to its later window and that window
    window = (WINDOWS["periods"] + math.ceil(settling.TIME_CONSTANT * WINDOWS["f0"])) / WINDOWS["f0"]
    assert steps[0] - window >= WINDOWS["settle"] - 1e-15
    for start, end in zip(steps, steps[1:] + [seconds(params["tstop"])]):
        assert end - window - start >= WINDOWS["resettle"] - 1e-15

    # Check the envelope's corners and the amplitude marker step by step
    envelope = re.findall(r"^\+ \{t(\d+)\} \{a(\d+)\} \{t(\d+) \+ ramp\} \{a(\d+)\}", text, re.M)
    assert [tuple(map(int, corner)) for corner in envelope] == [(k, k, k, k + 1) for k in range(1, 17)]
    marker = re.findall(r"^\+ \+ \(a(\d+) - a(\d+)\)\*\(time ge \(t(\d+) - 10p\)\)", text, re.M)
    assert [tuple(map(int, step)) for step in marker] == [(k + 1, k, k) for k in range(1, 17)]

    # Check the run and the columns against the hrr bench
    assert re.search(r"^tran 25p \$&tstop 0 50p$", text, re.M)
    [written] = re.findall(r"^wrdata amplitude\.txt (.*)$", text, re.M)
    assert tuple(written.split()) == hrr.COLUMNS
    source = (ROOT / "benches" / "hrr.sp").read_text()
    columns_let = {f"let {name}" for name in hrr.COLUMNS if name != "amp"}
    for line in source.splitlines():
        if re.match(r"(Xdut|Vdd|Iref|Bsource|Vin|linearize)", line) or line.split(" =")[0] in columns_let:
            assert line in text.splitlines(), line


# Ranges

def test_every_row_holds_everywhere():
    print("a sweep that holds every row")
    found = sweep_ranges()
    for name in amplitude.ROWS:
        assert (found[name].lowest_mv, found[name].highest_mv) == pytest.approx((50, 450))
        assert found[name].judged


@pytest.mark.parametrize("row", amplitude.ROWS)
@pytest.mark.parametrize("end", [100, 400])
@pytest.mark.parametrize("margin", [0.01, -0.01])
def test_row_just_either_side_of_its_limit_at_an_end_of_the_judged_span(row, end, margin):
    print(f"{row} {margin:+} beyond its limit at {end} mV")
    every = sweep_ranges({end: outside(row, margin)})
    found = every[row]
    if margin < 0:
        assert (found.lowest_mv, found.highest_mv) == pytest.approx((50, 450))
        assert found.judged
    else:
        expected = (125, 450) if end == 100 else (50, 375)
        assert (found.lowest_mv, found.highest_mv) == pytest.approx(expected)
        assert not found.judged
        assert found.failed_mv == pytest.approx((end,))
    for other in set(amplitude.ROWS) - {row}:
        assert every[other].judged


@pytest.mark.parametrize("row", amplitude.ROWS)
@pytest.mark.parametrize("level, expected", [(75, (100, 450)), (425, (50, 400))])
def test_row_failing_just_outside_the_judged_span(row, level, expected):
    print(f"{row} failing at {level} mV, outside the judged span")
    found = sweep_ranges({level: outside(row, 0.01)})[row]
    assert (found.lowest_mv, found.highest_mv) == pytest.approx(expected)
    assert found.judged


@pytest.mark.parametrize("low_row, high_row", [("hrr_2f0", "hrr_3f0"), ("hrr_3f0", "hrr_2f0"),
                                               ("out_4f0", "core_current"), ("core_current", "out_4f0")])
def test_unequal_figures_keep_their_own_range(low_row, high_row):
    # One row fails up to 125 mV, the other from 375 mV, each on its own figure only
    print(f"{low_row} failing low and {high_row} failing high")
    changes = {level: outside(low_row, 1.0) for level in (50, 75, 100, 125)}
    for level in (375, 400, 425, 450):
        changes[level] = outside(high_row, 1.0)
    found = sweep_ranges(changes)
    assert (found[low_row].lowest_mv, found[low_row].highest_mv) == pytest.approx((150, 450))
    assert found[low_row].failed_mv == pytest.approx((100, 125))
    assert (found[high_row].lowest_mv, found[high_row].highest_mv) == pytest.approx((50, 350))
    assert found[high_row].failed_mv == pytest.approx((375, 400))
    for other in set(amplitude.ROWS) - {low_row, high_row}:
        assert (found[other].lowest_mv, found[other].highest_mv) == pytest.approx((50, 450))


def test_row_that_never_holds_prints_zero():
    print("hrr_f0 at 10 dBc at every amplitude")
    found = sweep_ranges({level: {"hrr_f0_db": 10.0} for level in SWEEP_MV})["hrr_f0"]
    assert (found.lowest_mv, found.highest_mv) == (NOWHERE_MV, NOWHERE_MV)
    assert found.nowhere and not found.judged
    assert len(found.failed_mv) == 13


def test_row_that_holds_only_outside_the_judged_span_prints_zero():
    print("out_4f0 short from 100 to 400 mV only")
    found = sweep_ranges({level: {"out_4f0_mv": 5.0} for level in range(100, 401, 25)})["out_4f0"]
    assert (found.lowest_mv, found.highest_mv) == (NOWHERE_MV, NOWHERE_MV)
    assert not found.judged


@pytest.mark.parametrize("failing, expected", [(200, (225, 450)), (300, (50, 275)), (250, (50, 225))])
def test_gap_inside_the_judged_span_takes_the_wider_run_then_the_lower(failing, expected):
    print(f"hrr_2f0 failing at {failing} mV only")
    found = sweep_ranges({failing: {"hrr_2f0_db": 15.0}})["hrr_2f0"]
    assert (found.lowest_mv, found.highest_mv) == pytest.approx(expected)
    assert found.failed_mv == pytest.approx((failing,))


def test_sweep_without_an_end_of_the_judged_span_fails():
    print("sweeps that miss 400 mV or 100 mV")
    with pytest.raises(AmplitudeError, match="no point at 400 mV"):
        sweep_ranges(sweep=[50, 100, 200, 300, 375, 450])
    with pytest.raises(AmplitudeError, match="no point at 100 mV"):
        sweep_ranges(sweep=[125, 200, 300, 400])


def test_repeated_amplitude_fails():
    print("a sweep that holds 200 mV twice")
    results = hrr.figures(table(sweep=[100, 200, 400, 200]), **WINDOWS)
    with pytest.raises(AmplitudeError, match="200 mV twice"):
        check_sweep(results)


def test_limits_come_from_the_specification(tmp_path):
    print("reading the binding rows")
    found = {row.name: row for row in rows()}
    assert list(found) == list(amplitude.ROWS)
    for name, row in found.items():
        assert row.figure == FIGURE_OF[name]
        assert (row.maximum if name == "core_current" else row.minimum) == LIMIT[name]
    short = tmp_path / "short.limits.toml"
    short.write_text('[[spec]]\nname = "out_4f0"\nfigure = "hrr.out_4f0_mv"\nmin = 20\n')
    with pytest.raises(AmplitudeError, match="no row hrr_f0"):
        rows(short)


# Command line

def test_command_prints_prefixed_figures_and_every_range(tmp_path, capsys):
    path = write(tmp_path / "amplitude.txt", table({400: {"hrr_3f0_db": 29.99}}))
    code, out, err = run(capsys, "--data", path)
    assert code == 0, err
    assert "amplitude: read 57601 samples, 17 segments" in err
    assert "hrr_3f0 (at least 30 dBc) holds from 50 to 375 mV, and fails at 400 mV within 100 to 400 mV" in err
    printed = parse(out)
    for name in hrr.FIGURES:
        assert len(printed.pop(PREFIX + name)) == 17
    expected = {name: (50.0, 450.0, 1.0) for name in amplitude.ROWS} | {"hrr_3f0": (50.0, 375.0, 0.0)}
    for name, (lowest, highest, judged) in expected.items():
        assert printed.pop(f"{name}_holds_from_mv") == [lowest]
        assert printed.pop(f"{name}_holds_to_mv") == [highest]
        assert printed.pop(f"{name}_holds_judged_span") == [judged]
    assert printed == {}


def test_printed_names_are_no_row_figure_and_all_finite(tmp_path, capsys):
    path = write(tmp_path / "amplitude.txt", table({level: {"hrr_f0_db": 10.0} for level in SWEEP_MV}))
    code, out, err = run(capsys, "--data", path)
    assert code == 0, err
    figures = {name for config in (ROOT / "signoff").glob("*.toml")
               for name in re.findall(r'figure = "\w+\.(\w+)"', config.read_text())}
    printed = parse(out)
    assert figures and not figures & set(printed)
    assert all(math.isfinite(value) for values in printed.values() for value in values)
    assert printed["hrr_f0_holds_from_mv"] == [0.0]


def test_command_takes_the_file_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path / "amplitude.txt", table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run(capsys)
    assert code == 0, err
    assert parse(out)["out_4f0_holds_judged_span"] == [1.0]


def test_command_refuses_missing_file_and_no_signoff_dir(tmp_path, capsys, monkeypatch):
    assert "no data file" in refused(capsys, "--data", tmp_path / "absent.txt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR" in refused(capsys)


@pytest.mark.parametrize("text, message", [("", "empty"), (" time outp\n 0 1\n 1 x y\n", "line 3"),
                                           ("\x00\x01 binary\n", "first column")])
def test_command_refuses_empty_and_garbled_files(tmp_path, capsys, text, message):
    path = tmp_path / "amplitude.txt"
    path.write_text(text)
    assert re.search(message, refused(capsys, "--data", path))


def test_command_refuses_an_amplitude_column_without_amplitude(tmp_path, capsys):
    columns_of = table(sweep=[100, 400])
    columns_of["amp"] = np.zeros_like(columns_of["amp"])
    assert "not positive" in refused(capsys, "--data", write(tmp_path / "amplitude.txt", columns_of))


def test_command_refuses_empty_amplitude_fields(tmp_path, capsys):
    columns_of = table(sweep=[100, 400])
    path = write(tmp_path / "amplitude.txt", columns_of, [name for name in columns_of if name != "amp"])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0] + " amp"] + lines[1:]) + "\n")
    assert "line 2 is not 16 numbers" in refused(capsys, "--data", path)


def test_command_refuses_a_missing_amplitude_column(tmp_path, capsys):
    columns_of = table(sweep=[100, 400])
    path = write(tmp_path / "amplitude.txt", columns_of, [name for name in columns_of if name != "amp"])
    assert "no column amp" in refused(capsys, "--data", path)


def test_post_script_imports_this_checkout(tmp_path):
    # A decoy package on PYTHONPATH must not be the one imported
    print("running benches/amplitude_post.py with a decoy package")
    decoy = tmp_path / "decoy" / "ottprim"
    decoy.mkdir(parents=True)
    (decoy / "__init__.py").write_text("raise ImportError('the decoy package was imported')\n")
    write(tmp_path / "amplitude.txt", table(sweep=[100, 250, 400]))
    environment = dict(os.environ, PYTHONPATH=str(decoy.parent), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "amplitude_post.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)[PREFIX + "amplitude_mv"] == [100.0, 250.0, 400.0]


# Plot

def runs_folder(tmp_path, skip=None) -> Path:
    # Lay out one run per corner as sign-off does, the same data in each
    folder = tmp_path / "runs"
    data = write(tmp_path / "amplitude.txt", table(sweep=[50, 100, 250, 400, 450]))
    for corner in amplitude.corner_names():
        if corner != skip:
            (folder / corner).mkdir(parents=True)
            (folder / corner / "amplitude.txt").symlink_to(data)
    return folder


def test_plot_of_every_corner(tmp_path, capsys):
    picture = tmp_path / "plot.png"
    code, out, err = run(capsys, "--plot", picture, "--runs", runs_folder(tmp_path), "--note", "hand-built")
    assert code == 0, err
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "| tt | hrr_2f0 | 50 | 450 | yes |" in out
    assert len([line for line in out.splitlines() if line.startswith("| ff_cold_rchigh |")]) == 5


def test_plot_fails_on_a_missing_run(tmp_path, capsys):
    picture = tmp_path / "plot.png"
    message = refused(capsys, "--plot", picture, "--runs", runs_folder(tmp_path, skip="ss_hot_rclow"))
    assert "ss_hot_rclow" in message and "no data file" in message
    assert not picture.exists()
    assert "no folder of runs" in refused(capsys, "--plot", picture, "--runs", tmp_path / "absent")


def test_plot_fails_on_an_unreadable_run(tmp_path, capsys):
    folder = runs_folder(tmp_path)
    (folder / "tt" / "amplitude.txt").unlink()
    (folder / "tt" / "amplitude.txt").write_text(" time outp\n 0 1\n 1 x\n")
    picture = tmp_path / "plot.png"
    assert "the run at tt" in refused(capsys, "--plot", picture, "--runs", folder)
    assert not picture.exists()


def test_plot_needs_runs_and_no_data(tmp_path, capsys):
    assert "--runs" in refused(capsys, "--plot", tmp_path / "plot.png")
    assert "--runs" in refused(capsys, "--plot", tmp_path / "plot.png", "--runs", tmp_path, "--data", tmp_path / "x")
