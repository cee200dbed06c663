# Buffer symmetry options on the extracted block
#
# Rebuilds one sign-off folder of the hrr bench with an option that keeps the drive's buffers
# odd-symmetric drawn into a copy of its extracted netlist, reruns it with the job's start-up file,
# judges it with benches/hrr_post.py, and prints the figures of the combined point with the
# differential 2f0 at the core's gates. Each option is built from the kit devices that the
# primitives draw (nfet_pair fingers, mirror units, res_array and cap_array units), appended after
# the block's own devices so that every device of the block keeps its own mismatch draw.
#
#   python3 -m ottprim.analysis.buffer_options run FOLDER ... --option loop --out DIR [--size sense_units=10]
#   python3 -m ottprim.analysis.buffer_options step FOLDER --option loop --out DIR
#   python3 -m ottprim.analysis.buffer_options table DIR ...

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import hrr, settling, step_study
from .spectrum import SpectrumError, phasor, resample
from .step_study import StudyError

OPTIONS = ("none", "loop", "feedback", "degeneration", "silenced")

# The bound is not a circuit. The kit divides each device's mismatch by the square root of its
# mult parameter and uses mult nowhere else, so a large mult silences the buffer pairs' own draw.
SILENCED_MULT = "1e6"

BUFFERS = ("i", "q")
MODEL = "sky130_fd_pr__"

# Buffer outputs that the rerun writes beside the bench's own columns
OUTPUTS = {"bip": "xdrive_i_p", "bin": "xdrive_i_n", "bqp": "xdrive_q_p", "bqn": "xdrive_q_n"}

# Differential gate pairs, the I buffer's first
GATES = {"i": (("dap", "dan"), ("tbp", "tbn")), "q": (("dbp", "dbn"), ("tap", "tan"))}


class OptionError(ValueError):
    """A netlist, option or result that the study can't use."""


@dataclass(frozen=True)
class Sizes:
    """What each option draws, in the primitives' terms."""

    # Loop: sense resistor units (res_array, 0.35 um wide, in series) and sense cap units (cap_array)
    sense_w: float = 0.35
    sense_l: float = 95.0
    sense_units: int = 3
    sense_cap_side: float = 20.0
    sense_cap_units: int = 2

    # Loop: auxiliary nfet_pair of two-finger units, and its tail in mirror units of 10 uA
    aux_w: float = 2.0
    aux_l: float = 2.0
    aux_units: int = 2
    aux_tail_units: int = 1

    # Feedback: resistor units from each output to its midpoint and on to the opposite input
    feedback_w: float = 0.35
    feedback_l: float = 20.0
    feedback_units: int = 2

    # Degeneration: res_array from each side's source to the tail, units in parallel
    degeneration_w: float = 2.85
    degeneration_l: float = 17.0
    degeneration_units: int = 4


# Netlist reading

@dataclass
class Device:
    """One kit instance of the extracted netlist: its line index, nets, model and parameters."""

    index: int
    name: str
    nets: list
    model: str
    parameters: dict


def parse(text: str) -> tuple:
    """The lines of the extracted netlist and its kit instances within `.subckt quadrupler`."""
    # Find the block
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"^\.subckt\s+quadrupler\s", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.match(r"^\.ends\s+quadrupler\s*$", line, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise OptionError("the netlist holds no single .subckt quadrupler ... .ends quadrupler")

    # Read its instances
    devices = []
    for index in range(starts[0] + 1, ends[0]):
        line = lines[index].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if line.startswith("+"):
            raise OptionError(f"line {index + 1} continues a line, which the extraction never writes: {line!r}")
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise OptionError(f"line {index + 1} is not a capacitor of two nets: {line!r}")
            continue
        if words[0][0] not in "Xx":
            raise OptionError(f"line {index + 1} is neither a kit instance nor a wiring capacitor: {line!r}")
        models = [position for position, word in enumerate(words) if word.lower().startswith(MODEL)]
        if len(models) != 1 or models[0] < 3:
            raise OptionError(f"line {index + 1} names no kit model after its nets: {line!r}")
        if any("=" in net for net in words[1:models[0]]):
            raise OptionError(f"line {index + 1} holds a parameter among its nets: {line!r}")
        parameters = {}
        for word in words[models[0] + 1:]:
            if word.count("=") != 1:
                raise OptionError(f"line {index + 1} holds {word!r}, not a parameter: {line!r}")
            key, value = word.split("=")
            parameters[key.lower()] = value
        devices.append(Device(index, words[0], words[1:models[0]], words[models[0]].lower(), parameters))
    return lines, devices, ends[0]


def is_nfet(device: Device) -> bool:
    return device.model == MODEL + "nfet_01v8" and len(device.nets) == 4


def buffer_fingers(devices: list, buffer: str) -> dict:
    """The fingers of one buffer pair by output side: p holds the fingers that drain xdrive_B_p, whose gate is Bn."""
    found = {"p": [], "n": []}
    for side, gate in (("p", f"{buffer}n"), ("n", f"{buffer}p")):
        drain = f"xdrive_{buffer}_{side}"
        for device in devices:
            if is_nfet(device) and device.nets[1] == gate and {device.nets[0], device.nets[2]} == {drain, f"tail_{buffer}"}:
                found[side].append(device)
    if not found["p"] or not found["n"]:
        raise OptionError(f"the netlist holds no buffer pair {buffer} (fingers from xdrive_{buffer}_p and "
                          f"xdrive_{buffer}_n to tail_{buffer} with gates {buffer}n and {buffer}p)")
    if len(found["p"]) != len(found["n"]):
        raise OptionError(f"buffer pair {buffer} is unequal: xdrive_{buffer}_p has {len(found['p'])} fingers, "
                          f"xdrive_{buffer}_n has {len(found['n'])}")
    return found


def tail_units(devices: list, buffer: str) -> list:
    """The mirror units of one buffer's tail as (output device, cascode node, lower device)."""
    units = []
    tops = [device for device in devices if is_nfet(device) and device.nets[0] == f"tail_{buffer}"
            and device.nets[1] != f"{buffer}p" and device.nets[1] != f"{buffer}n"]
    lowers = [device for device in devices if is_nfet(device) and device.nets[2] == "vss"]
    used = set()
    for top in tops:
        node = top.nets[2]
        match = next((device for device in lowers if device.nets[0] == node and device.name not in used), None)
        if match is None:
            raise OptionError(f"the tail unit {top.name} of buffer {buffer} has no lower device at {node}")
        used.add(match.name)
        units.append((top, node, match))
    if not units:
        raise OptionError(f"the netlist holds no mirror unit at tail_{buffer}")
    return units


# Instance lines in the primitives' terms

def fingers(prefix: str, drain: str, gate: str, source: str, w: float, l: float, count: int) -> list:
    """Fingers of one nfet_pair device, each with the diffusion that a two-finger unit shares."""
    area, perimeter = 0.29 * w, 2 * (0.29 + w)
    return [f"X{prefix}_{index} {drain} {gate} {source} vss {MODEL}nfet_01v8 ad={area:.4g} pd={perimeter:.4g} "
            f"as={area:.4g} ps={perimeter:.4g} w={w:g} l={l:g}" for index in range(count)]


def resistors(prefix: str, start: str, end: str, w: float, l: float, units: int, connection="series") -> list:
    model = MODEL + "res_high_po_" + f"{w:.2f}".replace(".", "p")
    if connection == "parallel":
        return [f"X{prefix}_{index} {start} {end} vss {model} l={l:g}" for index in range(units)]
    nets = [start] + [f"{prefix}_n{index}" for index in range(1, units)] + [end]
    return [f"X{prefix}_{index} {nets[index]} {nets[index + 1]} vss {model} l={l:g}" for index in range(units)]


def capacitors(prefix: str, top: str, bottom: str, side: float, units: int) -> list:
    return [f"X{prefix}_{index} {top} {bottom} {MODEL}cap_mim_m3_1 l={side:g} w={side:g}" for index in range(units)]


def mirror_units(prefix: str, out: str, reference: tuple, units: int) -> list:
    """Mirror units of 10 uA into `out`, copied from one of the core mirror's own units."""
    top, _, lower = reference
    gate_top, gate_lower = top.nets[1], lower.nets[1]
    shape = " ".join(f"{key}={value}" for key, value in top.parameters.items())
    lines = []
    for index in range(units):
        node = f"{prefix}_c{index}"
        lines.append(f"X{prefix}_top{index} {out} {gate_top} {node} vss {MODEL}nfet_01v8 {shape}")
        lines.append(f"X{prefix}_low{index} {node} {gate_lower} vss vss {MODEL}nfet_01v8 {shape}")
    return lines


# Options

def loop_lines(devices: list, buffer: str, sizes: Sizes) -> list:
    """A slow loop that nulls the buffer output's DC imbalance at the buffer's own input.

    Each output is low-passed by a res_array into a cap_array to ground. An auxiliary nfet_pair,
    gated by the low-passed outputs, sinks current from the buffer inputs through the network's
    DC resistance: the side whose output sits high pulls its opposite device's gate down, so the
    pair settles at its own centre. Its tail is a mirror unit like the buffer's.
    """
    reference = tail_units(devices, buffer)[0]
    name = f"symmetry_{buffer}"
    lines = [f"* {name}: slow loop at the buffer input"]
    for side, gate in (("p", f"{buffer}p"), ("n", f"{buffer}n")):
        sense = f"{name}_sense_{side}"
        lines += resistors(f"{name}_r{side}", f"xdrive_{buffer}_{side}", sense, sizes.sense_w, sizes.sense_l, sizes.sense_units)
        lines += capacitors(f"{name}_c{side}", sense, "vss", sizes.sense_cap_side, sizes.sense_cap_units)
        lines += fingers(f"{name}_m{side}", gate, sense, f"{name}_tail", sizes.aux_w, sizes.aux_l, 2 * sizes.aux_units)
    lines += mirror_units(f"{name}_mirror", f"{name}_tail", reference, sizes.aux_tail_units)
    return lines


def feedback_lines(devices: list, buffer: str, sizes: Sizes) -> list:
    """A passive DC feedback: each output through a low-pass T of res_array and cap_array to the opposite input."""
    buffer_fingers(devices, buffer)
    name = f"symmetry_{buffer}"
    lines = [f"* {name}: passive feedback to the buffer input"]
    for side, gate in (("p", f"{buffer}n"), ("n", f"{buffer}p")):
        middle = f"{name}_middle_{side}"
        lines += resistors(f"{name}_ra{side}", f"xdrive_{buffer}_{side}", middle, sizes.feedback_w, sizes.feedback_l,
                           sizes.feedback_units)
        lines += capacitors(f"{name}_c{side}", middle, "vss", sizes.sense_cap_side, sizes.sense_cap_units)
        lines += resistors(f"{name}_rb{side}", middle, gate, sizes.feedback_w, sizes.feedback_l, sizes.feedback_units)
    return lines


def degenerate(lines: list, devices: list, buffer: str, sizes: Sizes) -> list:
    """Give each side of the buffer pair its own source node, joined to the shared tail through a res_array.

    The tail and its extracted wiring stay on the shared node, so both sides see the same parasitics.
    The pair then needs separate source pins, which nfet_pair does not have today.
    """
    found = buffer_fingers(devices, buffer)
    tail = f"tail_{buffer}"
    added = [f"* symmetry_{buffer}: a source resistor on each side"]
    for side in ("p", "n"):
        source = f"symmetry_{buffer}_source_{side}"
        for device in found[side]:
            lines[device.index] = re.sub(rf"(?<=\s){tail}(?=\s)", source, lines[device.index])
        added += resistors(f"symmetry_{buffer}_r{side}", source, tail, sizes.degeneration_w, sizes.degeneration_l,
                           sizes.degeneration_units, "parallel")
    return added


def silence(lines: list, devices: list, buffer: str):
    """Give each finger of the buffer pair the mult that silences its mismatch."""
    found = buffer_fingers(devices, buffer)
    for device in found["p"] + found["n"]:
        if "mult" in device.parameters:
            raise OptionError(f"{device.name} already sets mult")
        lines[device.index] += f" mult={SILENCED_MULT}"


def edit(text: str, option: str, sizes: Sizes = Sizes()) -> str:
    """The extracted netlist with the option drawn into both buffers."""
    if option not in OPTIONS:
        raise OptionError(f"no option {option!r}; the options are {', '.join(OPTIONS)}")
    lines, devices, end = parse(text)
    for buffer in BUFFERS:
        buffer_fingers(devices, buffer)
    if option == "none":
        return text
    added = []
    for buffer in BUFFERS:
        if option == "loop":
            added += loop_lines(devices, buffer, sizes)
        elif option == "feedback":
            added += feedback_lines(devices, buffer, sizes)
        elif option == "silenced":
            silence(lines, devices, buffer)
        else:
            added += degenerate(lines, devices, buffer, sizes)
    result = lines[:end] + added + lines[end:]
    return "\n".join(result) + "\n"


# Deck

def deck_for(deck: str, amplitudes: int) -> str:
    """The bench's deck cut to its first `amplitudes` steps, writing the buffer outputs too."""
    if amplitudes not in (1, 2, 3, 4):
        raise OptionError(f"the bench has 4 amplitude steps, not {amplitudes}")
    if amplitudes < 4:
        deck, count = re.subn(r"(?m)^(\.param t1=.*\btstop=)\{[^}]*\}", rf"\1{{t{amplitudes} - 20p}}", deck)
        if count != 1:
            raise OptionError("the deck sets no tstop after t1, t2 and t3")
    written, count = re.subn(r"(?m)^(wrdata hrr\.txt .*)$",
                             lambda match: "\n".join(f"let {column} = v(xdut.{net})" for column, net in OUTPUTS.items())
                             + "\n" + match[1] + " " + " ".join(OUTPUTS), deck)
    if count != 1:
        raise OptionError("the deck holds no single 'wrdata hrr.txt' line")
    return written


# Gates and outputs

def gate_figures(path: Path, arguments: list) -> list:
    """At each amplitude's later window: each buffer's largest gate 2f0 and its output's DC imbalance, in mV."""
    settings = step_study.post_options(arguments)
    try:
        table = hrr.read(path)
        missing = [column for column in OUTPUTS if column not in table]
        if missing:
            raise OptionError(f"{path} has no column {', '.join(missing)}")
        table = resample(table, settings["grid"], held=("amp",))
        pairs = hrr.amplitude_windows(table, settings["f0"], settings["periods"], settings["settle"],
                                      settings["resettle"], settings["spacing"])
    except (hrr.HrrError, SpectrumError, settling.SettlingError) as problem:
        raise OptionError(f"{path}: {problem}") from None
    results = []
    for amplitude, pair in pairs:
        window = pair.late
        result = {"amplitude_mv": amplitude * 1e3}
        for buffer in BUFFERS:
            second = [abs(phasor(window.take(table[a]) - window.take(table[b]), 2 * settings["periods"],
                                 2 * settings["f0"], window.start)) * 1e3 for a, b in GATES[buffer]]
            result[f"gate_2f0_{buffer}_mv"] = max(second)
            result[f"imbalance_{buffer}_mv"] = float(np.mean(window.take(table[f"b{buffer}p"])
                                                             - window.take(table[f"b{buffer}n"]))) * 1e3
        results.append(result)
    return sorted(results, key=lambda result: result["amplitude_mv"])


# Runs

def run(folder, out, option: str, amplitudes: int = 1, sizes: Sizes = Sizes(), log=None) -> dict:
    """Rerun one sign-off folder with the option drawn in; write and return the record."""
    log = log or (lambda line: None)
    source = step_study.read_folder(folder)

    # Lay out the run's folder
    out = step_study.clear_folder(source, out, ("hrr.txt", "run.log", "post.log", "option.json"))
    (out / "run.sp").write_text(deck_for(source["deck"], amplitudes))
    (out / "cells.spice").write_text(edit(source["netlist"].read_text(), option, sizes))
    (out / ".spiceinit").write_text(source["init"])

    # Simulate and judge
    sample = f"sample {source['seed']}" if source["seed"] else "nominal"
    log(f"buffer_options: {source['title']}, {sample}, option {option}, {amplitudes} amplitude(s)")
    core_seconds = step_study.simulate(out, log)
    settled, message, printed = step_study.post(out, source["post"], source["seed"])
    log(f"buffer_options: settling check {'passed' if settled else 'failed: ' + message}")
    if not settled:
        printed = []
    gates = gate_figures(out / "hrr.txt", source["post"])
    record = dict(folder=source["folder"], title=source["title"], seed=source["seed"], option=option,
                  sizes=vars(sizes) if option != "none" else {}, commit=step_study.commit(),
                  core_seconds=core_seconds, settled=settled, message=message, figures=printed, gates=gates)
    (out / "option.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# Loop time constant

# A step of input offset for the time constant: an ideal current into the I buffer's p input,
# in a characterisation run only, never in what is signed off
STEP_CURRENT = 0.1e-6
STEP_AT = 400e-9
STEP_SEGMENT = 1400e-9

# The fit starts this long after the step, past the network's own response
FIT_DELAY = 100e-9


def step_deck(deck: str, segment: float) -> str:
    """The bench's deck cut to one 100 mV step of `segment` seconds before its ramp."""
    deck, count = re.subn(r"(?m)^(\.param\s+w1=)\S+", rf"\g<1>{segment * 1e9:g}n", deck)
    if count != 1:
        raise OptionError("the deck sets no w1, the length of the first step")
    return deck_for(deck, 1)


def step_netlist(text: str, current: float, at: float) -> str:
    """The netlist with an ideal current step drawn out of the I buffer's p input."""
    lines, devices, end = parse(text)
    buffer_fingers(devices, "i")
    lines.insert(end, f"Istep ip vss pwl(0 0 {at * 1e9:g}n 0 {at * 1e9 + 1:g}n {current:g})")
    return "\n".join(lines) + "\n"


def period_means(time, values, f0: float) -> tuple:
    """The mean of `values` over each whole period of f0, with each period's start."""
    step = float(np.median(np.diff(time)))
    per_period = 1 / (f0 * step)
    if abs(per_period - round(per_period)) > 1e-3:
        raise OptionError(f"a period holds {per_period:.4f} samples, not a whole number")
    count = round(per_period)
    periods = len(values) // count
    if periods < 2:
        raise OptionError("the data holds fewer than two periods")
    means = np.asarray(values[:periods * count]).reshape(periods, count).mean(axis=1)
    return np.asarray(time[:periods * count:count]), means


def time_constant(starts, means, at: float, delay: float = FIT_DELAY) -> dict:
    """Fit a + b exp(-t / tau) to the period means from `delay` after the step at `at`."""
    from scipy.optimize import curve_fit

    starts, means = np.asarray(starts), np.asarray(means)
    chosen = starts >= at + delay - 1e-12
    if np.count_nonzero(chosen) < 8:
        raise OptionError(f"the run holds {np.count_nonzero(chosen)} periods after the fit's start, not 8 or more")
    x, y = starts[chosen] - at - delay, means[chosen]
    if np.ptp(y) <= 1e-9 * max(1.0, float(np.max(np.abs(y)))):
        raise OptionError("the imbalance does not move after the step, so no time constant can be fitted")

    def decay(t, final, size, tau):
        return final + size * np.exp(-t / tau)

    try:
        (final, size, tau), _ = curve_fit(decay, x, y, p0=(y[-1], y[0] - y[-1], (x[-1] - x[0]) / 5))
    except (RuntimeError, ValueError) as problem:
        raise OptionError(f"the decay can't be fitted: {problem}") from None
    if not 0 < tau < 10 * x[-1]:
        raise OptionError(f"the fitted time constant of {tau * 1e9:.3g} ns lies outside the run")
    residual = float(np.max(np.abs(decay(x, final, size, tau) - y)))
    before = means[(starts < at) & (starts >= at - 100e-9)]
    if not len(before):
        raise OptionError("the run holds no period in the 100 ns before the step")
    return dict(tau_ns=tau * 1e9, final_mv=(final - float(np.mean(before))) * 1e3, residual_mv=residual * 1e3)


def step(folder, out, option: str, sizes: Sizes = Sizes(), current: float = STEP_CURRENT, log=None) -> dict:
    """The I buffer's output imbalance after a step of input current, with the option drawn in."""
    log = log or (lambda line: None)
    source = step_study.read_folder(folder)
    out = step_study.clear_folder(source, out, ("hrr.txt", "run.log", "step.json"))
    (out / "run.sp").write_text(step_deck(source["deck"], STEP_SEGMENT))
    (out / "cells.spice").write_text(step_netlist(edit(source["netlist"].read_text(), option, sizes), current, STEP_AT))
    (out / ".spiceinit").write_text(source["init"])

    # Simulate and fit
    log(f"buffer_options: {source['title']}, option {option}, {current * 1e6:g} uA step at {STEP_AT * 1e9:g} ns")
    step_study.simulate(out, log)
    try:
        table = resample(hrr.read(out / "hrr.txt"), step_study.post_options(source["post"])["grid"], held=("amp",))
    except (hrr.HrrError, SpectrumError) as problem:
        raise OptionError(f"{out / 'hrr.txt'}: {problem}") from None
    starts, means = period_means(table["time"], table["bip"] - table["bin"], step_study.post_options(source["post"])["f0"])
    fitted = time_constant(starts, means, STEP_AT)
    record = dict(folder=source["folder"], title=source["title"], seed=source["seed"], option=option,
                  commit=step_study.commit(), current_ua=current * 1e6, **fitted)
    (out / "step.json").write_text(json.dumps(record, indent=1) + "\n")
    log(f"buffer_options: time constant {fitted['tau_ns']:.0f} ns, imbalance settles {fitted['final_mv']:+.3f} mV from "
        f"before the step, fit within {fitted['residual_mv']:.3f} mV")
    return record


def load(path) -> dict:
    path = Path(path)
    if path.is_dir():
        path = path / "option.json"
    try:
        record = json.loads(path.read_text())
        for field in ("title", "seed", "option", "commit", "settled", "figures", "gates"):
            record[field]
    except OSError as problem:
        raise OptionError(f"no record at {path}: {problem.strerror}") from None
    except (ValueError, KeyError, TypeError) as problem:
        raise OptionError(f"{path} is not a record of this study: {problem!r}") from None
    return record


def row(record: dict, amplitude_mv: float = 100.0) -> dict:
    """One run's figures at one amplitude; a run that failed its settling check has only its gates."""
    gates = next((values for values in record["gates"] if math.isclose(values["amplitude_mv"], amplitude_mv)), None)
    if gates is None:
        raise OptionError(f"{record['title']} sample {record['seed']}, {record['option']}: no {amplitude_mv:g} mV step")
    figures = next((values for values in record["figures"] if math.isclose(values["amplitude_mv"], amplitude_mv)), {})
    return dict(gates, **{name: figures.get(name) for name in ("out_4f0_mv", "hrr_f0_db", "hrr_3f0_db", "hrr_2f0_db",
                                                               "idd_ua", "quad_phase_deg", "quad_balance_db")})


def table_lines(records: list, amplitude_mv: float = 100.0) -> list:
    """A Markdown table of each run, then each option's worst f0 and 3f0 and least 4f0 over its samples at each corner."""
    def number(value, digits, unit):
        return "-" if value is None else f"{value:.{digits}f} {unit}"

    lines = ["| option | run | 4f0 | HRR f0 | HRR 3f0 | HRR 2f0 | current | gate 2f0, I and Q | imbalance, I and Q | settled |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    worst = {}
    for record in records:
        values = row(record, amplitude_mv)
        lines.append(f"| {record['option']} | {record['title']} sample {record['seed'] or '-'} | "
                     f"{number(values['out_4f0_mv'], 2, 'mV')} | {number(values['hrr_f0_db'], 2, 'dBc')} | "
                     f"{number(values['hrr_3f0_db'], 2, 'dBc')} | {number(values['hrr_2f0_db'], 2, 'dBc')} | "
                     f"{number(values['idd_ua'], 1, 'uA')} | {values['gate_2f0_i_mv']:.3f}, {values['gate_2f0_q_mv']:.3f} mV | "
                     f"{values['imbalance_i_mv']:.2f}, {values['imbalance_q_mv']:.2f} mV | {'yes' if record['settled'] else 'no'} |")
        if not record["seed"]:
            continue
        summary = worst.setdefault((record["option"], record["title"]),
                                   dict(runs=0, unsettled=0, f0=None, third=None, output=None, current=None))
        summary["runs"] += 1
        if not record["settled"]:
            summary["unsettled"] += 1
            continue
        summary["f0"] = least(summary["f0"], (values["hrr_f0_db"], record["seed"]))
        summary["third"] = least(summary["third"], (values["hrr_3f0_db"], record["seed"]))
        summary["output"] = least(summary["output"], (values["out_4f0_mv"], record["seed"]))
        summary["current"] = greatest(summary["current"], (values["idd_ua"], record["seed"]))
    lines += ["", "| option | corner | samples | unsettled | least 4f0 | worst f0 | worst 3f0 | most current |",
              "|---|---|---|---|---|---|---|---|"]
    for (option, corner), summary in worst.items():
        cells = [f"{summary[key][0]:.2f} {unit} ({summary[key][1]})" if summary[key] else "-"
                 for key, unit in (("output", "mV"), ("f0", "dBc"), ("third", "dBc"), ("current", "uA"))]
        lines.append(f"| {option} | {corner} | {summary['runs']} | {summary['unsettled']} | " + " | ".join(cells) + " |")
    return lines


def least(current, candidate):
    """The pair with the smaller first value, the earlier of equals."""
    return candidate if current is None or candidate[0] < current[0] else current


def greatest(current, candidate):
    """The pair with the greater first value, the earlier of equals."""
    return candidate if current is None or candidate[0] > current[0] else current


def sized(settings: list) -> Sizes:
    """The default sizes with NAME=VALUE settings applied, each checked against the field's type."""
    changes = {}
    fields = Sizes.__dataclass_fields__
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in fields or not value:
            raise OptionError(f"{setting!r} is not NAME=VALUE with NAME one of {', '.join(fields)}")
        try:
            changes[name] = fields[name].type(value) if fields[name].type is not int else int(value)
        except ValueError:
            raise OptionError(f"{setting!r}: {value!r} is not a {fields[name].type.__name__}") from None
    return Sizes(**changes)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ottprim.analysis.buffer_options",
                                     description="Rerun sign-off hrr folders with an option for the buffers' symmetry.")
    commands = parser.add_subparsers(dest="command", required=True)
    rerun = commands.add_parser("run", help="rerun sign-off folders with one option")
    rerun.add_argument("folders", nargs="+", help="sign-off's run folders of the hrr bench")
    rerun.add_argument("--option", required=True, choices=OPTIONS)
    rerun.add_argument("--out", required=True, help="folder that takes one subfolder per run")
    rerun.add_argument("--amplitudes", type=int, default=4, help="amplitude steps to run, from 100 mV (1 to 4)")
    rerun.add_argument("--size", action="append", default=[], help="a size of the option as NAME=VALUE, repeatable")
    settle = commands.add_parser("step", help="fit the I buffer's loop time constant after a step of input current")
    settle.add_argument("folder", help="sign-off's run folder of the hrr bench, usually a nominal one")
    settle.add_argument("--option", required=True, choices=OPTIONS)
    settle.add_argument("--out", required=True, help="folder for the run")
    settle.add_argument("--size", action="append", default=[], help="a size of the option as NAME=VALUE, repeatable")
    summary = commands.add_parser("table", help="tabulate runs at one amplitude")
    summary.add_argument("runs", nargs="+", help="run folders or their option.json")
    summary.add_argument("--amplitude", type=float, default=100.0, help="amplitude in mV")
    args = parser.parse_args(argv)

    def log(line):
        print(line, file=sys.stderr, flush=True)

    try:
        if args.command == "run":
            sizes = sized(args.size)
            for folder in args.folders:
                record = run(folder, Path(args.out) / Path(folder).name, args.option, args.amplitudes, sizes, log)
                print("\n".join(table_lines([record])[:3]), flush=True)
        elif args.command == "step":
            record = step(args.folder, args.out, args.option, sized(args.size), log=log)
            print(f"{record['option']}: time constant {record['tau_ns']:.1f} ns, settled imbalance {record['final_mv']:+.3f} mV")
        else:
            print("\n".join(table_lines([load(path) for path in args.runs], args.amplitude)))
    except (OptionError, StudyError) as problem:
        print(f"buffer_options: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
