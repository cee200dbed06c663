# Time step and tolerance study

import json
import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from ottprim.analysis import hrr, step_study
from ottprim.analysis.step_study import StudyError

F0 = 50e6
OMEGA = 2 * math.pi * F0
STEP = 200e-12
SEGMENT = 400e-9

# Short windows keep the synthetic runs small: settle 100 ns, then windows 100 ns apart
POST = "--periods 2 --settle 100e-9 --resettle 160e-9 --grid 200e-12"
COMMAND = f"cd /project && bash -e -o pipefail -c 'python3 benches/hrr_post.py {POST}'\n"

DECK = """\
* run at ss, 1.71 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.option seed=1
.include cells.spice
.option reltol=1e-4
Xdut inp inn outp outn ibias vdd 0 quadrupler
.control
set wr_singlescale
tran 25p 800n 0 200p
wrdata hrr.txt outp
.endc
.param MC_MM_SWITCH={switch}
.end
"""

STARTUP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def folder(root: Path, name="ss_hot_rclow_sample_8", switch=1, deck=DECK, startup=STARTUP, command=COMMAND) -> Path:
    """A sign-off job folder with one run folder of the hrr bench."""
    run = root / "spec" / "hrr" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck.replace("{switch}", str(switch)).replace("seed=1", "seed=8"))
    (run / "cells.spice").write_text(".subckt quadrupler inp inn outp outn ibias vdd vss\n.ends\n")
    (run / "post.log.cmd").write_text(command)
    (root / "spice").mkdir()
    (root / "spice" / ".spiceinit").write_text(startup)
    return run


def data(kick_db=0.0, kick_at=None) -> dict:
    """Two segments of 100 and 200 mV; the f0 spur steps by kick_db at kick_at in the second."""
    time = np.arange(round(2 * SEGMENT / STEP) + 1) * STEP
    amplitude = np.where(time < SEGMENT, 0.1, 0.2)
    spur = np.full_like(time, 0.6e-3)
    if kick_at is not None:
        spur = np.where(time >= kick_at, spur * 10 ** (-kick_db / 20), spur)
    out = 0.03 * np.cos(4 * OMEGA * time) + spur * np.cos(OMEGA * time) + 1e-3 * np.cos(2 * OMEGA * time) \
        + 0.4e-3 * np.cos(3 * OMEGA * time)
    table = {name: np.zeros_like(time) for name in ("time",) + hrr.COLUMNS}
    table.update(time=time, outp=1.0 + out / 2, outn=1.0 - out / 2, amp=amplitude, idd=np.full_like(time, 4e-4),
                 iin=1e-4 * np.cos(OMEGA * time), da=np.full_like(time, 0.5), db=np.full_like(time, 0.5))
    for name, degrees in (("dap", 0.0), ("tbp", 0.0), ("tap", 90.0), ("dbp", 90.0)):
        table[name] = 1.2 + amplitude * np.cos(OMEGA * time - math.radians(degrees))
        table[name[:-1] + "n"] = 1.2 - amplitude * np.cos(OMEGA * time - math.radians(degrees))
    return table


def write(path: Path, table: dict) -> Path:
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="% .10e",
               header="".join(f" {name:<17}" for name in names), comments="")
    return path


def fake_ngspice(tmp_path: Path, monkeypatch, table: dict, log="No. of Data Rows : 4001\n") -> Path:
    """An ngspice on PATH that writes the given data and log, and keeps the deck it was given."""
    tools = tmp_path / "tools"
    tools.mkdir(parents=True)
    source = write(tmp_path / "source.txt", table)
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport shutil, sys, os\n"
                      f"shutil.copyfile({str(source)!r}, 'hrr.txt')\n"
                      f"print({log!r}, end='')\n"
                      "print('init', open(os.path.join(os.environ['SPICE_USERINIT_DIR'], '.spiceinit')).read())\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return script


def record(amplitudes, settled=True, step_ps=200.0, options=()) -> dict:
    """A study record of later windows only, each amplitude given as (4f0, f0, 2f0, 3f0)."""
    entries = []
    for index, (output, *spurs) in enumerate(amplitudes):
        values = dict(out_4f0_mv=output, **dict(zip(step_study.HRRS, spurs)))
        entries.append(dict(amplitude_mv=100.0 * (index + 1), late=values, early=dict(values), trace=[dict(values, start_ns=440.0), dict(values, start_ns=460.0)]))
    return dict(title="ss_hot_rclow", seed="", step_ps=step_ps, options=list(options), commit="abc1234",
                core_seconds=20.0, settled=settled, message="", short_steps=47, amplitudes=entries)


REFERENCE = record([(50.0, 40.0, 35.0, 40.0), (70.0, 38.0, 33.0, 42.0)])


def test_times_and_options():
    print("reading steps and options")
    assert step_study.seconds("200p") == pytest.approx(200e-12)
    assert step_study.seconds("50ps") == pytest.approx(50e-12)
    assert step_study.seconds("2e-10") == pytest.approx(200e-12)
    assert step_study.check_options(["chgtol=1e-15", "METHOD=gear", "maxord=2"]) == ["chgtol=1e-15", "method=gear", "maxord=2"]
    for garbled in ("fast", "0p", "-200p", "200 ps"):
        with pytest.raises(StudyError):
            step_study.seconds(garbled)
    for garbled in ("chgtol 1e-15", "chgtol=1e-15;shell", "=2", ""):
        with pytest.raises(StudyError):
            step_study.check_options([garbled])


def test_rewrite_sets_the_step_and_puts_options_after_the_decks_own():
    deck = DECK.replace("{switch}", "1")
    changed = step_study.rewrite(deck, 50e-12, ["chgtol=1e-15", "method=gear"])
    assert "tran 25p 800n 0 50p\n" in changed
    assert changed.index(".option reltol=1e-4") < changed.index(".option chgtol=1e-15 method=gear\n.control")
    assert step_study.rewrite(deck, 200e-12, []) == deck
    print("a deck with two tran lines or none is refused")
    with pytest.raises(StudyError):
        step_study.rewrite(deck.replace("tran 25p 800n 0 200p", "tran 25p 800n 0 200p\ntran 25p 800n 0 200p"), 50e-12, [])
    with pytest.raises(StudyError):
        step_study.rewrite(deck.replace("tran 25p 800n 0 200p", "op"), 50e-12, [])


def test_post_arguments_from_signoffs_command():
    assert step_study.post_arguments(COMMAND) == POST.split()
    for garbled in ("cd /project && bash -c 'python3 benches/hrr_post.py --periods 4\n",
                    "cd /project && bash -e -o pipefail -c 'python3 benches/direct_post.py --periods 4'\n",
                    "cd /project && python3 benches/hrr_post.py\n"):
        with pytest.raises(StudyError):
            step_study.post_arguments(garbled)


def test_reads_a_sample_and_a_nominal_folder(tmp_path):
    sample = step_study.read_folder(folder(tmp_path / "a"))
    assert (sample["seed"], sample["title"], sample["step"]) == ("8", "ss_hot_rclow", pytest.approx(200e-12))
    assert sample["post"] == POST.split()
    nominal = step_study.read_folder(folder(tmp_path / "b", name="ss_hot_rchigh", switch=0))
    assert (nominal["seed"], nominal["title"]) == ("", "ss_hot_rchigh")


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice", "post.log.cmd"])
def test_a_folder_missing_a_file_fails(tmp_path, missing):
    run = folder(tmp_path)
    (run / missing).unlink()
    with pytest.raises(StudyError, match=missing):
        step_study.read_folder(run)


@pytest.mark.parametrize("line", ["set ngbehavior=hsa", "set num_threads=1"])
def test_a_startup_file_without_hsa_or_one_thread_fails(tmp_path, line):
    print(f"start-up file without {line!r}")
    run = folder(tmp_path, startup=STARTUP.replace(line + "\n", ""))
    with pytest.raises(StudyError, match="lacks"):
        step_study.read_folder(run)


def test_a_folder_outside_a_job_or_with_a_garbled_deck_fails(tmp_path):
    run = folder(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    with pytest.raises(StudyError, match="spiceinit"):
        step_study.read_folder(run)
    run = folder(tmp_path / "b", deck=DECK.replace(".param MC_MM_SWITCH={switch}\n", "").replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(StudyError, match="MC_MM_SWITCH"):
        step_study.read_folder(run)
    run = folder(tmp_path / "c", switch="maybe")
    with pytest.raises(StudyError, match="neither"):
        step_study.read_folder(run)
    run = folder(tmp_path / "d", deck=DECK.replace(".include cells.spice\n", ""))
    with pytest.raises(StudyError, match="cells.spice"):
        step_study.read_folder(run)


def test_a_settled_run_end_to_end(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, data())
    run = folder(tmp_path / "job")
    result = step_study.run(run, tmp_path / "study", 50e-12, ["chgtol=1e-15"], log=print)
    assert result["settled"] and result["seed"] == "8" and result["step_ps"] == pytest.approx(50.0)
    assert "tran 25p 800n 0 50p" in (tmp_path / "study" / "run.sp").read_text()
    assert "set ngbehavior=hsa" in (tmp_path / "study" / "run.log").read_text()
    [low, high] = result["amplitudes"]
    assert low["late"]["hrr_f0_db"] == pytest.approx(20 * math.log10(30 / 0.6), abs=1e-3)
    assert high["early"]["out_4f0_mv"] == pytest.approx(30.0, rel=1e-4)
    assert step_study.summary(result)["segment_hrr_db"] < 0.01
    assert result["short_steps"] == 0
    assert step_study.load(tmp_path / "study")["amplitudes"] == result["amplitudes"]


def test_a_kick_between_the_windows_voids_the_run_and_keeps_its_figures(tmp_path, monkeypatch):
    print("a 1 dB step of the f0 spur between the second segment's windows")
    fake_ngspice(tmp_path, monkeypatch, data(kick_db=1.0, kick_at=SEGMENT + 300e-9))
    result = step_study.run(folder(tmp_path / "job"), tmp_path / "study", 200e-12, [], log=print)
    assert not result["settled"] and "hrr_f0_db" in result["message"]
    high = result["amplitudes"][1]
    assert high["late"]["hrr_f0_db"] - high["early"]["hrr_f0_db"] == pytest.approx(1.0, abs=0.01)
    assert step_study.summary(result)["segment_hrr_db"] > 0.2


def test_an_ngspice_error_or_an_unchanged_rerun_that_differs_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, data(), log="Error: no such vector outp\n")
    with pytest.raises(StudyError, match="no such vector"):
        step_study.run(folder(tmp_path / "a"), tmp_path / "study", 200e-12, [])
    print("sign-off printed another f0 spur than the rerun reads")
    fake_ngspice(tmp_path / "b", monkeypatch, data())
    run = folder(tmp_path / "c")
    (run / "post.log").write_text("".join(f"amplitude_mv = {level}\nout_4f0_mv = 30.0\nhrr_f0_db = 39.0\n"
                                          f"hrr_2f0_db = 29.5424\nhrr_3f0_db = 37.5012\n" for level in (100, 200)))
    with pytest.raises(StudyError, match="not sign-off's"):
        step_study.run(run, tmp_path / "study", 200e-12, [])
    assert step_study.run(run, tmp_path / "study", 50e-12, [])["settled"]


@pytest.mark.parametrize("output, spur, fails", [(1.0099, 0.0, False), (1.0101, 0.0, True), (0.9901, 0.0, False),
                                                 (0.9899, 0.0, True), (1.0, 0.499, False), (1.0, 0.501, True),
                                                 (1.0, -0.501, True)])
def test_limits_just_either_side(output, spur, fails):
    run = record([(50.0 * output, 40.0 + spur, 35.0, 40.0), (70.0, 38.0, 33.0, 42.0 + spur)])
    assert bool(step_study.verdict(run, step_study.deviations(REFERENCE, run))) is fails


def test_the_2f0_and_a_failed_check_are_judged_apart():
    run = record([(50.0, 40.0, 38.0, 40.0), (70.0, 38.0, 36.0, 42.0)])
    worst = step_study.deviations(REFERENCE, run)
    assert worst["hrr_2f0_db"][0] == pytest.approx(3.0)
    assert step_study.verdict(run, worst) == []
    assert step_study.verdict(dict(run, settled=False), worst) == ["settling check failed"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_departure_of_unequal_values_in_both_orders(order):
    rows = [(50.0 * 1.004, 40.3, 35.0, 40.0), (70.0 * 0.993, 38.0 - 0.7, 33.0, 42.0)][::order]
    reference = record([(50.0, 40.0, 35.0, 40.0), (70.0, 38.0, 33.0, 42.0)][::order])
    worst = step_study.deviations(reference, record(rows))
    assert worst["out_4f0_mv"][0] == pytest.approx(-0.7)
    assert worst["hrr_f0_db"][0] == pytest.approx(-0.7)
    assert worst["hrr_f0_db"][1] == (200.0 if order == 1 else 100.0)
    assert step_study.largest([0.3, -0.6]) == step_study.largest([-0.6, 0.3]) == -0.6


def test_jumps_of_a_trace_in_both_orders():
    steady = dict(out_4f0_mv=50.0, hrr_f0_db=40.0, hrr_2f0_db=35.0, hrr_3f0_db=40.0)
    trace = [steady, dict(steady, hrr_f0_db=40.4), dict(steady, hrr_f0_db=41.2, out_4f0_mv=50.5)]
    for ordered in (trace, trace[::-1]):
        largest = step_study.jumps(ordered)
        assert largest["hrr_f0_db"] == pytest.approx(0.8)
        assert largest["out_4f0_mv"] == pytest.approx(1.0, rel=0.02)


def test_runs_at_other_amplitudes_or_of_another_sample_are_refused():
    with pytest.raises(StudyError, match="amplitudes"):
        step_study.deviations(REFERENCE, record([(50.0, 40.0, 35.0, 40.0)]))
    with pytest.raises(StudyError, match="sample"):
        step_study.deviations(REFERENCE, dict(REFERENCE, seed="8"))


@pytest.mark.parametrize("seed, level, judged", [("", 44.9, True), ("", 45.1, False), ("8", 39.9, True), ("8", 40.1, False)])
def test_an_hrr_far_above_its_row_is_left_out(seed, level, judged):
    # The f0 row is 30 dBc on a nominal run and 25 dBc on a sample, each judged up to 15 dB above
    reference = dict(record([(50.0, level, 35.0, 40.0)]), seed=seed)
    run = dict(record([(50.0, level + 2.0, 35.0, 40.0)]), seed=seed)
    worst = step_study.deviations(reference, run)
    assert worst["hrr_f0_db"][0] == pytest.approx(2.0 if judged else 0.0)
    assert bool(step_study.verdict(run, worst)) is judged


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(StudyError, match="no study"):
        step_study.load(tmp_path / "none")
    (tmp_path / "garbled.json").write_text("{ not json")
    with pytest.raises(StudyError, match="not JSON"):
        step_study.load(tmp_path / "garbled.json")
    broken = record([(50.0, 40.0, 35.0, 40.0)])
    del broken["amplitudes"][0]["late"]["hrr_3f0_db"]
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(StudyError, match="not a study record"):
        step_study.load(tmp_path / "broken.json")
    (tmp_path / "empty.json").write_text(json.dumps(dict(record([]), amplitudes=[])))
    with pytest.raises(StudyError, match="no amplitudes"):
        step_study.load(tmp_path / "empty.json")


def test_compare_prints_a_table_and_fails_on_a_bad_reference(tmp_path, capsys):
    (tmp_path / "reference.json").write_text(json.dumps(REFERENCE))
    (tmp_path / "run.json").write_text(json.dumps(record([(50.2, 40.2, 36.0, 40.0), (70.0, 38.0, 33.0, 42.9)])))
    assert step_study.main(["compare", str(tmp_path / "reference.json"), str(tmp_path / "run.json")]) == 0
    printed = capsys.readouterr()
    assert "misses on hrr_3f0_db +0.90 dB" in printed.out
    assert "some runs miss" in printed.err
    assert step_study.main(["compare", str(tmp_path / "none.json"), str(tmp_path / "run.json")]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_a_step_that_only_the_run_took_stands_out_of_a_shared_decay(order):
    # Both runs decay alike; the run's f0 HRR also steps by 0.6 dB between the second and third window
    decay = [0.8 * 0.77 ** index for index in range(6)]
    starts = [440.0 + 20.0 * index for index in range(6)][::order]

    def trace(kick):
        return [dict(start_ns=start, out_4f0_mv=50.0, hrr_f0_db=40.0 - value + (kick if index >= 2 else 0.0),
                     hrr_2f0_db=35.0 + value, hrr_3f0_db=40.0) for index, (start, value) in enumerate(zip(starts, decay))]

    reference, run = record([(50.0, 40.0, 35.0, 40.0)]), record([(50.0, 40.0, 35.0, 40.0)])
    reference["amplitudes"][0]["trace"], run["amplitudes"][0]["trace"] = trace(0.0), trace(0.6)
    steps = step_study.kicks(reference, run)
    assert steps["hrr_f0_db"] == pytest.approx(0.6)
    assert steps["hrr_2f0_db"] == pytest.approx(0.0)
    print("windows that start elsewhere are refused")
    for window in run["amplitudes"][0]["trace"]:
        window["start_ns"] += 5.0
    with pytest.raises(StudyError, match="do not start"):
        step_study.kicks(reference, run)


def test_shortened_steps_are_counted_and_repeated_points_left_out():
    time = [0.0, 1e-12, 1e-12, 21e-12, 221e-12, 421e-12, 611e-12, 811e-12]
    assert step_study.short_steps(time) == 3
    with pytest.raises(StudyError, match="no step"):
        step_study.short_steps([1e-9, 1e-9])


def test_an_unchanged_rerun_of_a_voided_run_must_fail_alike(tmp_path, monkeypatch):
    print("sign-off's run failed its settling check; the rerun's kick must void it too")
    fake_ngspice(tmp_path, monkeypatch, data(kick_db=1.0, kick_at=SEGMENT + 300e-9))
    run = folder(tmp_path / "job")
    first = step_study.run(run, tmp_path / "study", 200e-12, [])
    (run / "post.log").write_text("hrr: read 4001 samples, 2 segments\n")
    with pytest.raises(StudyError, match="no figures"):
        step_study.run(run, tmp_path / "study", 200e-12, [])
    (run / "post.log").write_text("hrr: " + first["message"] + "\n")
    assert step_study.run(run, tmp_path / "study", 200e-12, [])["reproduces"]
    print("a rerun that settles where sign-off's did not")
    fake_ngspice(tmp_path / "smooth", monkeypatch, data())
    with pytest.raises(StudyError, match="did not fail alike"):
        step_study.run(run, tmp_path / "study", 200e-12, [])
