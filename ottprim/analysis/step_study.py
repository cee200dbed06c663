# Time step and tolerance study of the hrr bench
#
# Reruns one run folder that sign-off wrote for the hrr bench (run.sp, cells.spice, post.log.cmd,
# and the job's spice/.spiceinit) at another largest step and with more simulator options, runs
# benches/hrr_post.py on the result, and prints both windows' figures at each amplitude with the
# core-seconds. A second command compares such runs with a reference run, and a third ranks
# sign-off's own folders without rerunning them.
#
#   python3 -m ottprim.analysis.step_study run FOLDER --step 50p --out DIR [--option chgtol=1e-15 ...]
#   python3 -m ottprim.analysis.step_study compare REFERENCE RUN ...
#   python3 -m ottprim.analysis.step_study scan FOLDER ...

import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import hrr, settling
from .fourier import FourierError, figure_blocks
from .spectrum import SpectrumError, resample, segments, time_step

ROOT = Path(__file__).resolve().parents[2]
POST = "benches/hrr_post.py"
SETTLED = hrr.SETTLED
HRRS = ("hrr_f0_db", "hrr_2f0_db", "hrr_3f0_db")

# Start-up lines that every rerun needs. Without the HSPICE mode the kit's per-instance mismatch
# draws another sample, so a folder whose start-up file lacks it is refused.
REQUIRED_INIT = ("set num_threads=1", "set ngbehavior=hsa")

# How far a comparison may stray from the reference: 4f0 in percent, HRRs at f0 and 3f0 in dB.
# The 2f0 is reported apart and judges nothing.
OUTPUT_LIMIT_PCT = 1.0
HRR_LIMIT_DB = 0.5
JUDGED_HRRS = ("hrr_f0_db", "hrr_3f0_db")

# A rerun of a folder with its own step and options must give sign-off's printed figures
REPRODUCE_DB = 1e-3
REPRODUCE_FRACTION = 1e-5

# Lines of an ngspice log that void a run
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                       r"interrupted due to error|unable to open input file|no such command", re.I | re.M)

# A step below this fraction of the largest counts as shortened
SHORT_STEP = 0.99

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
OPTION = re.compile(r"[a-z][a-z0-9_]*(=[0-9a-z.+\-]+)?")
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s*)$", re.I | re.M)


class StudyError(ValueError):
    """A run folder, option or result that the study can't use."""


def seconds(text: str) -> float:
    """A time given as seconds or with a suffix f, p, n or u (200p, 2e-10)."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)s?", text.strip().lower())
    if not match:
        raise StudyError(f"{text!r} is not a time")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not value > 0:
        raise StudyError(f"{text!r} is not a positive time")
    return value


def picoseconds(value: float) -> str:
    return f"{value * 1e12:g}p"


def check_options(options: list) -> list:
    """Simulator options as NAME or NAME=VALUE, lower case, each checked."""
    checked = []
    for option in options:
        option = option.strip().lower()
        if not OPTION.fullmatch(option):
            raise StudyError(f"{option!r} is not an option of the form name=value")
        checked.append(option)
    return checked


def last_value(pattern: str, text: str, what: str) -> str:
    """The last capture of a pattern in a deck, which is the value that ngspice uses."""
    found = re.findall(pattern, text, re.I | re.M)
    if not found:
        raise StudyError(f"the deck sets no {what}")
    return found[-1]


def startup_file(folder: Path) -> Path:
    """The start-up file that sign-off wrote for the job that holds the run folder."""
    for parent in folder.resolve().parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise StudyError(f"no spice/.spiceinit above {folder}; give the job's start-up file with --init")


def check_startup(text: str, path) -> str:
    lines = {line.strip() for line in text.splitlines()}
    missing = [line for line in REQUIRED_INIT if line not in lines]
    if missing:
        raise StudyError(f"{path} lacks {', '.join(repr(line) for line in missing)}")
    return text


def post_arguments(command: str) -> list:
    """The arguments of hrr_post.py in sign-off's post.log.cmd, `cd ROOT && bash ... -c 'python3 ... ARGS'`."""
    try:
        words = shlex.split(command)
    except ValueError as problem:
        raise StudyError(f"the post command can't be read: {problem}") from None
    if "-c" not in words or words.index("-c") + 1 >= len(words):
        raise StudyError(f"the post command runs no script: {command.strip()!r}")
    try:
        script = shlex.split(words[words.index("-c") + 1])
    except ValueError as problem:
        raise StudyError(f"the post command can't be read: {problem}") from None
    names = [index for index, word in enumerate(script) if word.endswith("hrr_post.py")]
    if not names:
        raise StudyError(f"the post command does not run {POST}: {command.strip()!r}")
    return script[names[0] + 1:]


def read_folder(folder, init=None) -> dict:
    """What a rerun needs from a sign-off run folder of the hrr bench."""
    folder = Path(folder)
    deck_path, netlist, command = folder / "run.sp", folder / "cells.spice", folder / "post.log.cmd"
    for path in (deck_path, netlist, command):
        if not path.is_file():
            raise StudyError(f"no {path.name} in {folder}")
    deck = deck_path.read_text()
    if not re.search(r"^\.include\s+cells\.spice\s*$", deck, re.M):
        raise StudyError(f"{deck_path} does not include cells.spice")
    tran = TRAN.findall(deck)
    if len(tran) != 1:
        raise StudyError(f"{deck_path} holds {len(tran)} tran lines of four values, not one")
    init_path = Path(init) if init else startup_file(folder)
    if not init_path.is_file():
        raise StudyError(f"no start-up file at {init_path}")

    # Take the sample: sign-off switches mismatch on and seeds each sample
    mismatch = last_value(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", deck, "MC_MM_SWITCH")
    seed = last_value(r"^\.option\s+seed\s*=\s*(\d+)", deck, "seed")
    if mismatch not in ("0", "1"):
        raise StudyError(f"MC_MM_SWITCH is {mismatch!r}, neither 0 nor 1")
    return dict(folder=str(folder.resolve()), deck=deck, netlist=netlist, init=check_startup(init_path.read_text(), init_path),
                post=post_arguments(command.read_text()), seed=seed if mismatch == "1" else "",
                step=seconds(tran[0][7]), title=re.sub(r"_sample_\d+$", "", folder.resolve().name))


def rewrite(deck: str, step: float, options: list) -> str:
    """The deck at another largest step, with the options set after the deck's own."""
    if len(TRAN.findall(deck)) != 1:
        raise StudyError("the deck must hold exactly one tran line of four values")
    deck = TRAN.sub(lambda match: "".join(match.groups()[:7]) + picoseconds(step) + match[9], deck)
    if options:
        if len(re.findall(r"^\.control\s*$", deck, re.M | re.I)) != 1:
            raise StudyError("the deck must hold exactly one .control line")
        deck = re.sub(r"^\.control\s*$", lambda match: f".option {' '.join(options)}\n{match[0]}", deck,
                      flags=re.M | re.I)
    return deck


def simulate(folder: Path, log) -> float:
    """Run ngspice on folder/run.sp with the folder's start-up file; return its core-seconds."""
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    with open(folder / "run.log", "wb") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as problem:
            raise StudyError(f"ngspice can't start: {problem}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise StudyError(f"ngspice exited with {process.returncode}; see {folder / 'run.log'}")
    found = LOG_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
        raise StudyError(f"ngspice printed {line!r}; see {folder / 'run.log'}")
    log(f"step_study: ngspice took {usage.ru_utime + usage.ru_stime:.1f} core-seconds")
    return usage.ru_utime + usage.ru_stime


def post(folder: Path, arguments: list, seed: str) -> tuple:
    """Run the hrr post script on the folder's data; return (settled, message, printed figures)."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": seed, "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, str(ROOT / POST), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(done.stderr + done.stdout)
    message = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else ""
    if done.returncode == 0:
        try:
            return True, "", figure_blocks(done.stdout)
        except FourierError as problem:
            raise StudyError(f"the post script printed garbled figures: {problem}") from None
    if done.returncode == 1 and "not settled at" in message:
        return False, message.removeprefix("hrr: "), []
    raise StudyError(f"the post script failed with {done.returncode}: {message or 'no message'}")


def post_options(arguments: list) -> dict:
    """The windows' settings from the post script's arguments, as hrr.main reads them."""
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--f0", type=float, default=50e6)
    parser.add_argument("--periods", type=int, default=5)
    parser.add_argument("--settle", type=float, default=800e-9)
    parser.add_argument("--resettle", type=float, default=400e-9)
    parser.add_argument("--spacing", type=float, default=settling.TIME_CONSTANT)
    parser.add_argument("--grid", type=float)
    known, unknown = parser.parse_known_args(arguments)
    if unknown or known.grid is None:
        raise StudyError(f"the post arguments {' '.join(arguments)!r} are not those of a spline grid run")
    return vars(known)


def measure(path: Path, arguments: list) -> tuple:
    """Both windows' figures with a trace of each segment, and the count of shortened steps.

    The trace slides a window of the post script's length through each segment one period at a time,
    from the segment's settling time to its end. A shortened step is one of the simulator's own
    steps below the run's largest; the envelope's corners account for some in every run, and a
    timestep cut adds more.
    """
    settings = post_options(arguments)
    try:
        table = hrr.read(path)
        return windows_and_traces(resample(table, settings["grid"], held=("amp",)), settings), short_steps(table["time"])
    except (hrr.HrrError, SpectrumError, hrr.SettlingError) as problem:
        raise StudyError(f"{path}: {problem}") from None


def short_steps(time) -> int:
    """The simulator's steps shorter than its largest, repeated time points left out."""
    steps = np.diff(np.asarray(time, dtype=float))
    steps = steps[steps > 0]
    if not len(steps):
        raise StudyError("the data holds no step")
    return int(np.count_nonzero(steps < SHORT_STEP * steps.max()))


def windows_and_traces(table: dict, settings: dict) -> list:
    """Each amplitude's two windows and its trace, from a table on the spline grid."""
    f0, periods = settings["f0"], settings["periods"]
    step = time_step(table["time"])
    pairs = hrr.amplitude_windows(table, f0, periods, settings["settle"], settings["resettle"], settings["spacing"])
    found = segments(table["time"], table["amp"], max(1, math.floor(1 / (f0 * step))), hrr.LEVEL_TOLERANCE)
    per_period = round(1 / (f0 * step))

    results = []
    for index, ((amplitude, pair), segment) in enumerate(zip(pairs, found)):
        early = hrr.segment_figures(table, pair.early, f0, periods, amplitude)
        late = hrr.segment_figures(table, pair.late, f0, periods, amplitude)

        # Slide back from the later window to the settling time
        earliest = settings["settle"] if index == 0 else segment.start + settings["resettle"]
        trace, first = [], pair.late.first
        while first >= segment.first and table["time"][first] >= earliest - 1e-3 * step:
            window = hrr.Window(first, pair.late.count, float(table["time"][first]))
            trace.insert(0, (window.start, hrr.segment_figures(table, window, f0, periods, amplitude)))
            first -= per_period
        results.append(dict(amplitude_mv=amplitude * 1e3, late={name: late[name] for name in SETTLED},
                            early={name: early[name] for name in SETTLED},
                            trace=[dict(start_ns=start * 1e9, **{name: values[name] for name in SETTLED})
                                   for start, values in trace]))
    return sorted(results, key=lambda result: result["amplitude_mv"])


def jumps(trace: list) -> dict:
    """The largest change of each figure between neighbouring windows of a trace: 4f0 in percent, HRRs in dB."""
    largest = {name: 0.0 for name in SETTLED}
    for before, after in zip(trace, trace[1:]):
        largest["out_4f0_mv"] = max(largest["out_4f0_mv"], abs(after["out_4f0_mv"] / before["out_4f0_mv"] - 1) * 100)
        for name in HRRS:
            largest[name] = max(largest[name], abs(after[name] - before[name]))
    return largest


def window_change(result: dict) -> dict:
    """Each figure's change from the earlier window to the later: 4f0 in percent, HRRs in dB."""
    early, late = result["early"], result["late"]
    change = {"out_4f0_mv": (late["out_4f0_mv"] / early["out_4f0_mv"] - 1) * 100}
    change.update({name: late[name] - early[name] for name in HRRS})
    return change


def check_agreement(measured: list, printed: list):
    """Refuse a study whose own figures differ from those that the post script printed."""
    if len(measured) != len(printed):
        raise StudyError(f"the post script printed {len(printed)} amplitudes, the study found {len(measured)}")
    for mine, theirs in zip(measured, printed):
        for window, prefix in (("late", ""), ("early", "early_")):
            for name in SETTLED:
                value = theirs.get(prefix + name)
                if value is None or abs(value - mine[window][name]) > 1e-3 * max(1.0, abs(value)):
                    raise StudyError(f"at {mine['amplitude_mv']:g} mV the post script printed {prefix}{name} = {value}, "
                                     f"the study measured {mine[window][name]:.4f}")


def reproduces(measured: list, printed: list) -> tuple:
    """The largest difference of the later windows from sign-off's own figures: HRRs in dB, 4f0 as a fraction."""
    if len(measured) != len(printed):
        raise StudyError(f"sign-off printed {len(printed)} amplitudes, the rerun {len(measured)}")
    hrr_db, output = 0.0, 0.0
    for mine, theirs in zip(measured, printed):
        missing = [name for name in SETTLED if name not in theirs]
        if missing:
            raise StudyError(f"sign-off's post.log has no {', '.join(missing)}")
        output = max(output, abs(mine["late"]["out_4f0_mv"] / theirs["out_4f0_mv"] - 1))
        hrr_db = max([hrr_db] + [abs(mine["late"][name] - theirs[name]) for name in HRRS])
    return hrr_db, output


def commit() -> str:
    """The checkout's commit, marked where files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def clear_folder(source: dict, out, stale: tuple) -> Path:
    """Make a rerun's folder apart from sign-off's and remove what an earlier rerun left in it."""
    out = Path(out)
    if out.resolve() == Path(source["folder"]):
        raise StudyError("the study's folder must differ from sign-off's")
    out.mkdir(parents=True, exist_ok=True)
    for name in stale:
        (out / name).unlink(missing_ok=True)
    return out


def run(folder, out, step: float, options: list, init=None, log=None) -> dict:
    """Rerun a sign-off folder at `step` with `options`; write and return the study's record."""
    log = log or (lambda line: None)
    source = read_folder(folder, init)
    options = check_options(options)
    out = clear_folder(source, out, ("hrr.txt", "run.log", "post.log", "study.json"))

    # Lay out the rerun's folder
    (out / "run.sp").write_text(rewrite(source["deck"], step, options))
    shutil.copyfile(source["netlist"], out / "cells.spice")
    (out / ".spiceinit").write_text(source["init"])

    # Simulate and judge
    label = " ".join(options) or "the deck's own options"
    log(f"step_study: {source['title']}, {'sample ' + source['seed'] if source['seed'] else 'nominal'}, "
        f"largest step {picoseconds(step)}s, {label}")
    core_seconds = simulate(out, log)
    settled, message, printed = post(out, source["post"], source["seed"])
    log(f"step_study: settling check {'passed' if settled else 'failed: ' + message}")
    measured, shortened = measure(out / "hrr.txt", source["post"])
    log(f"step_study: {shortened} steps shorter than {picoseconds(step)}s")
    if settled:
        check_agreement(measured, printed)

    # Compare an unchanged rerun with sign-off's own figures
    record = dict(folder=source["folder"], title=source["title"], seed=source["seed"], step_ps=step * 1e12,
                  options=options, commit=commit(), core_seconds=core_seconds, settled=settled, message=message,
                  short_steps=shortened, amplitudes=measured)
    signed = Path(source["folder"]) / "post.log"
    if not options and math.isclose(step, source["step"]) and signed.is_file():
        check_reproduction(record, signed.read_text(), log)
    (out / "study.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def check_reproduction(record: dict, signed: str, log):
    """Refuse an unchanged rerun whose figures or verdict differ from those in sign-off's post.log."""
    if "not settled at" in signed:
        if record["settled"] or record["message"] not in signed:
            raise StudyError("sign-off's run failed its settling check and the rerun did not fail alike, "
                             "so its start-up file or deck is not sign-off's")
        log("step_study: failed its settling check as sign-off's run did")
        record["reproduces"] = True
        return
    try:
        hrr_db, output = reproduces(record["amplitudes"], figure_blocks(signed))
    except FourierError as problem:
        raise StudyError(f"sign-off's post.log: {problem}") from None
    log(f"step_study: differs from sign-off's figures by up to {hrr_db:.2g} dB and {output * 100:.2g} % of 4f0")
    if hrr_db > REPRODUCE_DB or output > REPRODUCE_FRACTION:
        raise StudyError(f"the rerun differs from sign-off's figures by up to {hrr_db:.3g} dB and {output * 100:.3g} % "
                         "of 4f0, so its start-up file or deck is not sign-off's")
    record["reproduces"] = True


def load(path) -> dict:
    """A study's record, from its folder or its study.json, checked for the fields that a comparison uses."""
    path = Path(path)
    if path.is_dir():
        path = path / "study.json"
    try:
        record = json.loads(path.read_text())
    except OSError as problem:
        raise StudyError(f"no study at {path}: {problem.strerror}") from None
    except ValueError as problem:
        raise StudyError(f"{path} is not JSON: {problem}") from None
    try:
        for field in ("title", "seed", "step_ps", "options", "commit", "core_seconds", "settled", "short_steps"):
            record[field]
        if not record["amplitudes"]:
            raise StudyError(f"{path} holds no amplitudes")
        for amplitude in record["amplitudes"]:
            for window in ("late", "early"):
                for name in SETTLED:
                    float(amplitude[window][name])
            float(amplitude["amplitude_mv"])
            for window in amplitude["trace"]:
                for name in ("start_ns", *SETTLED):
                    float(window[name])
    except (KeyError, TypeError, ValueError) as problem:
        raise StudyError(f"{path} is not a study record: {problem!r} is missing or not a number") from None
    return record


def deviations(reference: dict, record: dict) -> dict:
    """The largest departure of a run's later windows from the reference's, and where each lies.

    4f0 is in percent, each HRR in dB, signed as the run reads against the reference. As in the
    settling check, an HRR that the reference reads more than 15 dB above its row is left out.
    """
    rows = settling.rows_of_run(reference["seed"])
    if record["seed"] != reference["seed"]:
        raise StudyError(f"the run is sample {record['seed'] or 'nominal'}, the reference {reference['seed'] or 'nominal'}")
    wanted = [amplitude["amplitude_mv"] for amplitude in reference["amplitudes"]]
    found = [amplitude["amplitude_mv"] for amplitude in record["amplitudes"]]
    if wanted != found:
        raise StudyError(f"the run holds amplitudes {found} mV, the reference {wanted} mV")
    worst = {name: (0.0, None) for name in SETTLED}
    for ours, theirs in zip(record["amplitudes"], reference["amplitudes"]):
        late, base = ours["late"], theirs["late"]
        differences = {"out_4f0_mv": (late["out_4f0_mv"] / base["out_4f0_mv"] - 1) * 100}
        differences.update({name: late[name] - base[name] for name in HRRS
                            if base[name] < rows[name] + settling.REACH_DB})
        for name, value in differences.items():
            if abs(value) > abs(worst[name][0]):
                worst[name] = (value, ours["amplitude_mv"])
    return worst


def kicks(reference: dict, record: dict) -> dict:
    """The largest step of each HRR's difference from the reference between neighbouring windows, in dB.

    A decay that both runs share cancels in the difference, so what remains is a step that only
    one of them took, such as a timestep cut that left charge on a coupling capacitor.
    """
    deviations(reference, record)
    largest = {name: 0.0 for name in HRRS}
    for ours, theirs in zip(record["amplitudes"], reference["amplitudes"]):
        base = {round(window["start_ns"], 3): window for window in theirs["trace"]}
        shared = [(window, base[round(window["start_ns"], 3)]) for window in ours["trace"]
                  if round(window["start_ns"], 3) in base]
        if len(shared) < min(len(ours["trace"]), len(theirs["trace"])):
            raise StudyError(f"at {ours['amplitude_mv']:g} mV the run's windows do not start where the reference's do")
        for name in HRRS:
            difference = [window[name] - other[name] for window, other in shared]
            for before, after in zip(difference, difference[1:]):
                largest[name] = max(largest[name], abs(after - before))
    return largest


def verdict(record: dict, worst: dict) -> list:
    """What keeps a run from matching its reference; none means it matches."""
    problems = []
    if not record["settled"]:
        problems.append("settling check failed")
    if abs(worst["out_4f0_mv"][0]) > OUTPUT_LIMIT_PCT:
        problems.append(f"4f0 {worst['out_4f0_mv'][0]:+.2f} %")
    for name in JUDGED_HRRS:
        if abs(worst[name][0]) > HRR_LIMIT_DB:
            problems.append(f"{name} {worst[name][0]:+.2f} dB")
    return problems


def largest(values: list, key=abs):
    """The entry of greatest magnitude, the first of equals."""
    best = None
    for value in values:
        if best is None or key(value) > key(best):
            best = value
    return best


def summary(record: dict) -> dict:
    """A run's largest change between windows and within a segment, over every amplitude."""
    changes = [window_change(amplitude) for amplitude in record["amplitudes"]]
    steps = [jumps(amplitude["trace"]) for amplitude in record["amplitudes"]]
    return dict(window_output_pct=largest([change["out_4f0_mv"] for change in changes]),
                window_hrr_db=largest([change[name] for change in changes for name in HRRS]),
                segment_output_pct=max(step["out_4f0_mv"] for step in steps),
                segment_hrr_db=max(step[name] for step in steps for name in HRRS))


def describe(record: dict) -> str:
    options = " ".join(record["options"]) or "deck's own"
    return f"{record['title']}, {'sample ' + record['seed'] if record['seed'] else 'nominal'}, " \
           f"{record['step_ps']:g} ps, {options}"


def figure_lines(record: dict) -> list:
    """Both windows' figures at each amplitude, and the run's cost and verdict."""
    lines = [f"# {describe(record)}, commit {record['commit']}",
             "amplitude_mv window out_4f0_mv hrr_f0_db hrr_2f0_db hrr_3f0_db"]
    for amplitude in record["amplitudes"]:
        for window in ("early", "late"):
            values = amplitude[window]
            lines.append(f"{amplitude['amplitude_mv']:g} {window} {values['out_4f0_mv']:.3f} "
                         + " ".join(f"{values[name]:.2f}" for name in HRRS))
    totals = summary(record)
    lines += [f"largest change between windows: 4f0 {totals['window_output_pct']:+.2f} %, HRR {totals['window_hrr_db']:+.2f} dB",
              f"largest change from one period to the next: 4f0 {totals['segment_output_pct']:.2f} %, "
              f"HRR {totals['segment_hrr_db']:.2f} dB",
              f"shortened steps: {record['short_steps']}",
              f"settling check: {'passed' if record['settled'] else 'failed, ' + record['message']}",
              f"core-seconds: {record['core_seconds']:.1f}"]
    return lines


def comparison_lines(reference: dict, records: list) -> list:
    """A Markdown table of each run against the reference, with its verdict."""
    lines = ["| run | 4f0, 100 to 400 mV | HRR at f0 | HRR at 2f0 | HRR at 3f0 | change between windows | "
             "change within a segment | step against the reference | shortened steps | settling check | core-seconds | "
             "against the reference |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in [reference, *records]:
        late = [amplitude["late"] for amplitude in record["amplitudes"]]
        totals = summary(record)
        if record is reference:
            against, stepped = "reference", "-"
        else:
            step = kicks(reference, record)
            stepped = f"f0 {step['hrr_f0_db']:.2f}, 2f0 {step['hrr_2f0_db']:.2f}, 3f0 {step['hrr_3f0_db']:.2f} dB"
            worst = deviations(reference, record)
            problems = verdict(record, worst)
            against = (f"4f0 {worst['out_4f0_mv'][0]:+.2f} %, f0 {worst['hrr_f0_db'][0]:+.2f} dB, "
                       f"3f0 {worst['hrr_3f0_db'][0]:+.2f} dB, 2f0 {worst['hrr_2f0_db'][0]:+.2f} dB; "
                       + ("matches" if not problems else "misses on " + ", ".join(problems)))
        lines.append(f"| {describe(record)} | " + ", ".join(f"{values['out_4f0_mv']:.2f}" for values in late) + " mV | "
                     + " | ".join(", ".join(f"{values[name]:.2f}" for values in late) + " dBc" for name in HRRS)
                     + f" | {totals['window_output_pct']:+.2f} %, {totals['window_hrr_db']:+.2f} dB"
                     + f" | {totals['segment_output_pct']:.2f} %, {totals['segment_hrr_db']:.2f} dB | {stepped} | {record['short_steps']}"
                     + f" | {'passed' if record['settled'] else 'failed'} | {record['core_seconds']:.1f} | {against} |")
    return lines


def scan_lines(folders: list, log=None) -> list:
    """Each sign-off folder's largest changes at its own step, read from the data it wrote, largest first."""
    log = log or (lambda line: None)
    rows = []
    for folder in folders:
        source = read_folder(folder)
        log(f"step_study: reading {Path(folder) / 'hrr.txt'}")
        measured, shortened = measure(Path(folder) / "hrr.txt", source["post"])
        record = dict(title=source["title"], seed=source["seed"], step_ps=source["step"] * 1e12, options=[],
                      short_steps=shortened, amplitudes=measured)
        rows.append((summary(record), record))
    rows.sort(key=lambda row: -max(abs(row[0]["window_hrr_db"]), row[0]["segment_hrr_db"]))
    lines = ["| run | change between windows | change within a segment | shortened steps |", "|---|---|---|---|"]
    for totals, record in rows:
        lines.append(f"| {describe(record)} | {totals['window_output_pct']:+.2f} %, {totals['window_hrr_db']:+.2f} dB | "
                     f"{totals['segment_output_pct']:.2f} %, {totals['segment_hrr_db']:.2f} dB | {record['short_steps']} |")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ottprim.analysis.step_study",
                                     description="Rerun a sign-off hrr folder at another step and options, or compare such runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    rerun = commands.add_parser("run", help="rerun one sign-off folder of the hrr bench")
    rerun.add_argument("folder", help="sign-off's run folder, holding run.sp, cells.spice and post.log.cmd")
    rerun.add_argument("--step", required=True, help="largest time step, such as 200p")
    rerun.add_argument("--option", action="append", default=[], help="a simulator option such as chgtol=1e-15, repeatable")
    rerun.add_argument("--out", required=True, help="folder for the rerun, which must differ from sign-off's")
    rerun.add_argument("--init", help="start-up file, by default the job's spice/.spiceinit above the folder")
    against = commands.add_parser("compare", help="compare study runs with a reference run")
    against.add_argument("reference", help="the reference run's folder or study.json")
    against.add_argument("runs", nargs="+", help="other runs' folders or study.json files")
    survey = commands.add_parser("scan", help="rank sign-off folders by their largest changes, without rerunning")
    survey.add_argument("folders", nargs="+", help="sign-off's run folders of the hrr bench")
    args = parser.parse_args(argv)

    def log(line):
        print(line, file=sys.stderr, flush=True)

    try:
        if args.command == "run":
            record = run(args.folder, args.out, seconds(args.step), args.option, args.init, log)
            print("\n".join(figure_lines(record)))
        elif args.command == "scan":
            print("\n".join(scan_lines(args.folders, log)))
        else:
            reference = load(args.reference)
            log(f"step_study: comparing {len(args.runs)} runs with {describe(reference)}")
            records = [load(path) for path in args.runs]
            print("\n".join(comparison_lines(reference, records)))
            if any(verdict(record, deviations(reference, record)) for record in records):
                log("step_study: some runs miss the reference")
    except StudyError as problem:
        print(f"step_study: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
