# Leak by device group
#
# Reruns sign-off's hrr folders of the extracted block with the mismatch of only one device group
# kept, and tables the output's f0 and 3f0 by group. The kit divides each device's mismatch draw by
# the square root of its mult parameter and uses mult nowhere else, so a copy of cells.spice in which
# every device outside the group carries a very large mult silences their mismatch and leaves the
# group's draw as sign-off drew it, since no device moves in the netlist. The script checks the kit's
# models for this before it runs.
#
#   python3 -m ottprim.analysis.leak worst VALUES
#   python3 -m ottprim.analysis.leak groups NETLIST
#   python3 -m ottprim.analysis.leak run --runs HRR_FOLDER --values VALUES --out DIR [--jobs 3]
#   python3 -m ottprim.analysis.leak table DIR --signoff-commit SHA [--doc doc/quadrupler.md]

import argparse
import csv
import hashlib
import json
import math
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import hrr, step_study
from .fourier import FourierError, figure_blocks
from .spectrum import SpectrumError, phasor, resample
from .step_study import StudyError

# Device groups in the order of the tables
GROUPS = {
    "buffer_pairs": "buffer input pairs",
    "top_pairs": "top pairs",
    "doublers": "doublers",
    "bias": "bias devices",
    "resistors": "resistors",
    "mim": "MIM capacitors",
}
REFERENCES = ("all", "none")

# Devices whose terminals all sit on one net carry no signal, and are silenced with every group
DUMMIES = "dummies"

# A mult of 1e12 leaves a millionth of each silenced device's mismatch
SILENT = "1e12"

# Sign-off's f0 and 3f0 rows at each corner
ROWS = {"tt": ("mc_hrr_f0", "mc_hrr_3f0_tt"), "ss_hot_rclow": ("mc_hrr_f0_ss", "mc_hrr_3f0_ss")}
AMPLITUDES_MV = (100.0, 400.0)
FIGURES = ("out_4f0_mv", "hrr_f0_db", "hrr_2f0_db", "hrr_3f0_db")

# Kit models by kind, and each kind's terminal count
KINDS = (
    (re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?"), "mos", 4),
    (re.compile(r"sky130_fd_pr__res_x?high_po(_[0-9]p[0-9]+)?"), "res", 3),
    (re.compile(r"sky130_fd_pr__cap_mim_m3_[12]"), "cap", 2),
)

# Nets of the extracted block
SUPPLIES = {"vdd", "vss"}
BIAS_NETS = {"iref", "ibias", "xdrive_gbias"}
BIAS_PREFIXES = ("xcore_xbias_", "xdrive_follower_")
MIRROR_DRAINS = {"tail_i", "tail_q", "xcore_d_a", "xcore_d_b", "outn"}
UNNAMED = re.compile(r"net_[0-9a-z_]+")

# How far the unchanged rerun may read from sign-off's printed figures
REPRODUCE_DB = 1e-3
REPRODUCE_FRACTION = 1e-5

# How far the run with every device silenced may read from sign-off's nominal run of the corner,
# which draws no mismatch at all
NOMINAL_DB = 0.01
NOMINAL_FRACTION = 1e-4

# How far a phasor's size may read from the post script's figure
PHASOR_FRACTION = 1e-3


class LeakError(ValueError):
    """A netlist, kit, run or table that the leak study can't use."""


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: tuple
    line: int
    group: str = ""


def is_bias(net: str) -> bool:
    return net in BIAS_NETS or net.startswith(BIAS_PREFIXES)


def kind_of(model: str) -> tuple:
    for pattern, kind, terminals in KINDS:
        if pattern.fullmatch(model):
            return kind, terminals
    raise LeakError(f"{model} is not a kit device that the study knows")


def parse(text: str) -> list:
    """The kit devices of a flat extracted netlist, in netlist order, each with its line number."""
    devices, inside, opened = [], False, 0
    for number, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if line.startswith("+"):
            raise LeakError(f"line {number + 1} continues a line, which the study does not read: {line!r}")
        if keyword == ".subckt":
            if inside or opened:
                raise LeakError(f"line {number + 1} opens a second subcircuit; the extracted netlist must be flat")
            inside, opened = True, opened + 1
            continue
        if keyword == ".ends":
            if not inside:
                raise LeakError(f"line {number + 1} closes no subcircuit")
            inside = False
            continue
        if not inside:
            raise LeakError(f"line {number + 1} stands outside the subcircuit: {line!r}")

        # Keep parasitic elements out; they carry no mismatch
        if keyword[0] in "cr" and len(words) == 4:
            continue
        if keyword[0] != "x":
            raise LeakError(f"line {number + 1} is not a device the study reads: {line!r}")

        # Split a device into nets, model and parameters
        named = [index for index, word in enumerate(words) if word.startswith("sky130_")]
        if len(named) != 1:
            raise LeakError(f"line {number + 1} names no single kit model: {line!r}")
        model = words[named[0]]
        kind, terminals = kind_of(model)
        nets, parameters = words[1:named[0]], words[named[0] + 1:]
        if len(nets) != terminals:
            raise LeakError(f"line {number + 1}: {model} takes {terminals} nets, the line gives {len(nets)}")
        for parameter in parameters:
            if not re.fullmatch(r"[a-z_]+=[0-9.eE+\-]+[a-z]*", parameter):
                raise LeakError(f"line {number + 1}: {parameter!r} is not a parameter")
            if parameter.split("=")[0] in ("m", "mult"):
                raise LeakError(f"line {number + 1} already sets {parameter}")
        devices.append(Device(words[0], model, kind, tuple(net.lower() for net in nets), number))
    if inside or not opened:
        raise LeakError("the netlist holds no closed subcircuit")
    if not devices:
        raise LeakError("the netlist holds no device")
    return devices


def transistor_group(device: Device) -> str:
    drain, gate, source, body = device.nets
    channel = {drain, source}
    if drain == gate == source == body:
        return DUMMIES

    # Match the signal path's pairs by gate and channel
    for path in ("i", "q"):
        if gate in (f"{path}p", f"{path}n") and channel <= {f"tail_{path}", f"xdrive_{path}_p", f"xdrive_{path}_n"} \
                and f"tail_{path}" in channel and len(channel) == 2:
            return "buffer_pairs"
    for half in ("a", "b"):
        if gate in (f"t{half}p", f"t{half}n") and channel == {"outp", f"xcore_s_{half}"}:
            return "top_pairs"
        if gate in (f"d{half}p", f"d{half}n") and channel == {f"xcore_s_{half}", f"xcore_d_{half}"}:
            return "doublers"

    # Match the mirror, its legs and the follower by their gate
    if is_bias(gate) and all(is_bias(net) or net in SUPPLIES | MIRROR_DRAINS for net in channel):
        return "bias"
    return ""


def classify(devices: list) -> list:
    """Give each device its group; a device that falls in none fails the netlist."""
    chains = resistor_chains([device for device in devices if device.kind == "res"])
    for device in devices:
        if device.kind == "mos":
            device.group = transistor_group(device)
        elif device.kind == "cap":
            device.group = DUMMIES if len(set(device.nets)) == 1 else "mim"
        else:
            device.group = chains[device.name]
    strays = [device for device in devices if not device.group]
    if strays:
        listed = "; ".join(f"{device.name} {' '.join(device.nets)} {device.model}" for device in strays[:5])
        raise LeakError(f"{len(strays)} devices fall in no group: {listed}")
    return devices


def resistor_chains(resistors: list) -> dict:
    """Each resistor's group, from the named nets of the series chain that Magic's unnamed nets join it into."""
    parent = {device.name: device.name for device in resistors}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    # Join resistors that share an unnamed net
    owners = defaultdict(list)
    for device in resistors:
        for net in device.nets[:2]:
            if UNNAMED.fullmatch(net):
                owners[net].append(device.name)
    for names in owners.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])

    # Name each chain by the nets it reaches
    reached = defaultdict(set)
    for device in resistors:
        if len(set(device.nets)) > 1:
            reached[root(device.name)] |= {net for net in device.nets[:2] if not UNNAMED.fullmatch(net)}
    groups = {}
    for device in resistors:
        if len(set(device.nets)) == 1:
            groups[device.name] = DUMMIES
            continue
        nets = reached[root(device.name)] - SUPPLIES
        if not nets:
            groups[device.name] = ""
        elif all(is_bias(net) for net in nets):
            groups[device.name] = "bias"
        else:
            groups[device.name] = "resistors"
    return groups


def silence(text: str, devices: list, kept: str) -> str:
    """The netlist with a very large mult on every device outside the kept group."""
    if kept == "all":
        return text
    if kept != "none" and kept not in GROUPS and kept != DUMMIES:
        raise LeakError(f"{kept!r} is no group; the groups are {', '.join([*GROUPS, *REFERENCES])}")
    lines = text.splitlines(keepends=True)
    for device in devices:
        if device.group != kept:
            line = lines[device.line]
            ending = line[len(line.rstrip("\r\n")):]
            lines[device.line] = line.rstrip("\r\n") + f" mult={SILENT}" + ending
    return "".join(lines)


def counts(devices: list) -> dict:
    found = defaultdict(int)
    for device in devices:
        found[device.group] += 1
    return dict(found)


# Kit check

def included_files(deck: str, base: Path) -> list:
    """The model files that a deck includes, following their own includes."""
    found, pending = [], [(line, base) for line in deck.splitlines()]
    while pending:
        line, folder = pending.pop(0)
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)['\"]?", line, re.I)
        if not match:
            continue
        path = (Path(match[1]) if Path(match[1]).is_absolute() else folder / match[1]).resolve()
        if path.name == "cells.spice" or path in found:
            continue
        if not path.is_file():
            raise LeakError(f"the deck includes {path}, which is missing")
        found.append(path)
        pending += [(inner, path.parent) for inner in path.read_text(errors="replace").splitlines()]
    return found


def subcircuits(files: list) -> dict:
    """Every subcircuit's definitions in the files, as (path, first line number, lines)."""
    found = defaultdict(list)
    for path in files:
        lines = path.read_text(errors="replace").splitlines()
        start = None
        for number, line in enumerate(lines):
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1:
                start, name = number, words[1]
            elif words[:1] == [".ends"] and start is not None:
                found[name].append((path, start, lines[start:number + 1]))
                start = None
    return found


def mult_terms(name: str, definitions: dict, seen=()) -> list:
    """Where the kit uses a subcircuit's mult: only as the divisor of a mismatch draw, or handed down.

    Returns the places of the mismatch terms; any other use of mult fails.
    """
    if name not in definitions:
        raise LeakError(f"the kit defines no subcircuit {name}")
    if name in seen:
        raise LeakError(f"{name} calls itself")
    terms = []
    for path, start, lines in definitions[name]:
        for offset, line in enumerate(lines):
            code = line.split("$")[0]
            if code.lstrip().startswith("*") or not re.search(r"\bmult\b", code):
                continue
            place = f"{path}:{start + offset + 1}"
            rest = re.sub(r"\bmult\s*=\s*1\b", "", code) if offset == 0 else code
            if "AGAUSS" in rest:
                before = rest
                rest = re.sub(r"AGAUSS\([^()]*\)[^()]*?/sqrt\([^()]*\bmult\)", "", rest)
                if rest != before:
                    terms.append(place)
            handed = re.match(r"\s*x\S*\s.*?\s(sky130_\S+)\s.*\bmult\s*=\s*mult\b", rest, re.I)
            if handed:
                terms += mult_terms(handed[1], definitions, (*seen, name))
                rest = re.sub(r"\bmult\s*=\s*mult\b", "", rest)
            if re.search(r"\bmult\b", rest):
                raise LeakError(f"{place} uses mult outside a mismatch term: {line.strip()}")
    if not terms:
        raise LeakError(f"{name} divides no mismatch draw by mult, so a large mult silences nothing")
    return terms


def check_kit(deck: str, base: Path, models: set) -> dict:
    """Each model's mismatch terms, having checked that mult enters the kit nowhere else."""
    definitions = subcircuits(included_files(deck, base))
    return {model: mult_terms(model, definitions) for model in sorted(models)}


# Samples

def read_values(path) -> dict:
    """Sign-off's values by (row, corner, sample), each a list in the order of the amplitudes."""
    path = Path(path)
    if not path.is_file():
        raise LeakError(f"no values at {path}")
    values = defaultdict(list)
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise LeakError(f"{path} is not sign-off's values.csv")
        for record in reader:
            match = re.fullmatch(r"(\S+) sample (\d+)", record["where"] or "")
            if not match or not record["row"].startswith("mc_"):
                continue
            try:
                values[(record["row"], match[1], int(match[2]))].append(float(record["value"]))
            except ValueError:
                raise LeakError(f"{path}: {record['row']} at {record['where']} reads {record['value']!r}") from None
    return dict(values)


def worst_samples(values: dict, row: str, corner: str, count: int) -> list:
    """The count samples whose least value of a row is lowest, lowest first, as (sample, value)."""
    found = sorted((min(readings), sample) for (name, where, sample), readings in values.items()
                   if name == row and where == corner)
    if len(found) < count:
        raise LeakError(f"{row} at {corner} holds {len(found)} samples, fewer than {count}")
    return [(sample, value) for value, sample in found[:count]]


def choose(values: dict, corners=tuple(ROWS), by_f0=3, by_3f0=1) -> list:
    """The worst samples by f0 and then by 3f0 at each corner, as (corner, sample), each once."""
    chosen = []
    for corner in corners:
        if corner not in ROWS:
            raise LeakError(f"no rows are known for corner {corner}")
        first, third = ROWS[corner]
        for row, count in ((first, by_f0), (third, by_3f0)):
            for sample, _ in worst_samples(values, row, corner, count):
                if (corner, sample) not in chosen:
                    chosen.append((corner, sample))
    return chosen


# Runs

def digest(*texts) -> str:
    return hashlib.sha256("\0".join(texts).encode()).hexdigest()[:16]


def rerun(folder, group: str, out, log, keep=True) -> dict:
    """Rerun one sign-off folder with only the group's mismatch kept; write and return its record."""
    try:
        source = step_study.read_folder(folder)
    except StudyError as problem:
        raise LeakError(str(problem)) from None
    if not source["seed"]:
        raise LeakError(f"{folder} is a nominal run, which draws no mismatch")
    netlist = Path(source["netlist"]).read_text()
    devices = classify(parse(netlist))
    silenced = silence(netlist, devices, group)
    out = Path(out)
    stamp = digest(source["deck"], silenced, source["init"], " ".join(source["post"]))

    # Reuse a finished run of the same inputs
    record_path = out / "leak.json"
    if keep and record_path.is_file():
        try:
            record = json.loads(record_path.read_text())
        except ValueError:
            record = {}
        if record.get("stamp") == stamp:
            log(f"leak: {source['title']} sample {source['seed']}, {group}: kept from {record_path}")
            check_references(record, source, log)
            return record

    # Lay out the rerun's folder
    out.mkdir(parents=True, exist_ok=True)
    for name in ("hrr.txt", "run.log", "post.log", "leak.json"):
        (out / name).unlink(missing_ok=True)
    (out / "run.sp").write_text(source["deck"])
    (out / "cells.spice").write_text(silenced)
    (out / ".spiceinit").write_text(source["init"])
    kept = sum(device.group == group for device in devices) if group != "all" else len(devices)
    log(f"leak: {source['title']} sample {source['seed']}, {group}: {kept} of {len(devices)} devices keep their mismatch")

    # Simulate and read the post script's figures
    try:
        core_seconds = step_study.simulate(out, log)
        settled, message, printed = step_study.post(out, source["post"], source["seed"])
    except StudyError as problem:
        raise LeakError(f"{source['title']} sample {source['seed']}, {group}: {problem}") from None
    record = dict(folder=source["folder"], corner=source["title"], sample=int(source["seed"]), group=group,
                  kept=kept, devices=len(devices), commit=step_study.commit(), core_seconds=core_seconds,
                  settled=settled, message=message, stamp=stamp, amplitudes=figures(printed))
    log(f"leak: {source['title']} sample {source['seed']}, {group}: "
        + (", ".join(f"{entry['amplitude_mv']:g} mV f0 {entry['out_f0_mv']:.3f} mV" for entry in record["amplitudes"])
           if settled else f"settling check failed, {message}"))
    check_references(record, source, log)
    if settled:
        record["phasors"] = tones(out / "hrr.txt", source["post"], record["amplitudes"])
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def check_references(record: dict, source: dict, log):
    """Hold the unchanged rerun to sign-off's run of the sample, and the silenced one to the corner's nominal run."""
    if record["group"] == "all":
        check_reproduction(record, Path(source["folder"]) / "post.log", log)
    elif record["group"] == "none":
        nominal = Path(source["folder"]).parent / source["title"] / "post.log"
        check_reproduction(record, nominal, log, NOMINAL_DB, NOMINAL_FRACTION, "nominal")


def figures(blocks: list) -> list:
    """Each amplitude's figures with the f0 and 3f0 at the output in mV."""
    entries = []
    for block in blocks:
        missing = [name for name in ("amplitude_mv", *FIGURES) if name not in block]
        if missing:
            raise LeakError(f"the post script printed no {', '.join(missing)}")
        entry = {name: block[name] for name in ("amplitude_mv", *FIGURES)}
        entry["out_f0_mv"] = entry["out_4f0_mv"] * 10 ** (-entry["hrr_f0_db"] / 20)
        entry["out_3f0_mv"] = entry["out_4f0_mv"] * 10 ** (-entry["hrr_3f0_db"] / 20)
        entries.append(entry)
    return entries


def tones(path: Path, arguments: list, amplitudes: list) -> list:
    """The output's f0 and 3f0 phasors in mV, as [real, imaginary], in the later window of each amplitude.

    Every run of one sample takes the same windows, and each phasor refers to time zero, so the
    phasors of different groups add.
    """
    try:
        settings = step_study.post_options(arguments)
        table = resample(hrr.read(path), settings["grid"], held=("amp",))
        pairs = hrr.amplitude_windows(table, settings["f0"], settings["periods"], settings["settle"],
                                      settings["resettle"], settings["spacing"])
    except (StudyError, hrr.HrrError, SpectrumError, hrr.SettlingError) as problem:
        raise LeakError(f"{path}: {problem}") from None
    if len(pairs) != len(amplitudes):
        raise LeakError(f"{path} holds {len(pairs)} amplitudes, the post script printed {len(amplitudes)}")

    entries = []
    for (amplitude, pair), printed in zip(pairs, amplitudes):
        out = (pair.late.take(table["outp"]) - pair.late.take(table["outn"])) * 1e3
        entry = dict(amplitude_mv=amplitude * 1e3)
        for order, name in ((1, "f0"), (3, "3f0")):
            value = phasor(out, order * settings["periods"], order * settings["f0"], pair.late.start)
            if abs(abs(value) / printed[f"out_{name}_mv"] - 1) > PHASOR_FRACTION:
                raise LeakError(f"{path}: the {name} phasor reads {abs(value):.4f} mV at {amplitude * 1e3:g} mV, "
                                f"the post script {printed[f'out_{name}_mv']:.4f} mV")
            entry[name] = [value.real, value.imag]
        entries.append(entry)
    return entries


def check_reproduction(record: dict, signed: Path, log, limit_db=REPRODUCE_DB, limit_fraction=REPRODUCE_FRACTION,
                       against="sample"):
    """Refuse a run that does not give the figures of sign-off's run of the sample, or of its nominal run."""
    try:
        theirs = figure_blocks(signed.read_text())
    except (OSError, FourierError) as problem:
        raise LeakError(f"sign-off's figures can't be read from {signed}: {problem}") from None
    if not record["settled"] or len(theirs) != len(record["amplitudes"]):
        raise LeakError(f"the {record['group']} run of {record['folder']} does not match sign-off's {against} run")
    worst_db, worst_fraction = 0.0, 0.0
    for mine, block in zip(record["amplitudes"], theirs):
        missing = [name for name in FIGURES if name not in block]
        if missing:
            raise LeakError(f"{signed} holds no {', '.join(missing)}")
        worst_fraction = max(worst_fraction, abs(mine["out_4f0_mv"] / block["out_4f0_mv"] - 1))
        worst_db = max([worst_db] + [abs(mine[name] - block[name]) for name in FIGURES[1:]])
    log(f"leak: the {record['group']} run differs from sign-off's {against} run by up to {worst_db:.2g} dB "
        f"and {worst_fraction * 100:.2g} % of 4f0")
    if worst_db > limit_db or worst_fraction > limit_fraction:
        raise LeakError(f"the {record['group']} run of {record['folder']} differs from sign-off's {against} run by up to "
                        f"{worst_db:.3g} dB and {worst_fraction * 100:.3g} % of 4f0, so its deck, start-up file or "
                        "silencing is not as it should be")


def run_all(runs, chosen: list, groups: list, out, jobs: int, log) -> list:
    """Rerun each chosen sample with each group, at most `jobs` at once."""
    runs, out = Path(runs), Path(out)
    if not runs.is_dir():
        raise LeakError(f"no run folder at {runs}")
    folders = [runs / f"{corner}_sample_{sample}" for corner, sample in chosen]
    for folder in folders:
        if not folder.is_dir():
            raise LeakError(f"no run folder at {folder}")

    # Check the kit once for every model of the netlist
    source = step_study.read_folder(folders[0])
    models = {device.model for device in parse(Path(source["netlist"]).read_text())}
    for model, places in check_kit(source["deck"], folders[0], models).items():
        log(f"leak: {model} uses mult only in {len(places)} mismatch terms, first at {places[0]}")

    tasks = [(folder, group) for folder in folders for group in groups]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(rerun, folder, group, out / folder.name / group, log) for folder, group in tasks]
        return [future.result() for future in futures]


# Table

def load(out) -> list:
    """Every record under a study's folder."""
    out = Path(out)
    paths = sorted(out.glob("*/*/leak.json"))
    if not paths:
        raise LeakError(f"no leak runs under {out}")
    records = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            for field in ("corner", "sample", "group", "settled", "commit", "amplitudes"):
                record[field]
            for entry in record["amplitudes"]:
                for name in ("amplitude_mv", "out_f0_mv", "out_3f0_mv", *FIGURES):
                    float(entry[name])
            for entry in record["phasors"] if record["settled"] else []:
                float(entry["amplitude_mv"])
                complex(*map(float, entry["f0"])), complex(*map(float, entry["3f0"]))
        except (ValueError, KeyError, TypeError) as problem:
            raise LeakError(f"{path} is not a leak record: {problem!r}") from None
        records.append(record)
    return records


def leak_rss(groups: dict, floor: float) -> float:
    """The root sum square of the groups' leaks, each being its run's amplitude with the floor taken out
    in power, with the floor added back once."""
    power = floor ** 2 + sum(value ** 2 - floor ** 2 for value in groups.values())
    if power < 0:
        raise LeakError("the groups read below the floor in sum, so no root sum square exists")
    return math.sqrt(power)


def largest_group(groups: dict) -> str:
    """The group of greatest amplitude, the first of equals in the order of GROUPS."""
    best = None
    for name in GROUPS:
        if name in groups and (best is None or groups[name] > groups[best]):
            best = name
    if best is None:
        raise LeakError("no group to pick from")
    return best


def at_amplitude(entries: list, amplitude: float, where: str) -> dict:
    found = [entry for entry in entries if abs(entry["amplitude_mv"] - amplitude) < 1e-6]
    if len(found) != 1:
        raise LeakError(f"{where}: {len(found)} sets of figures at {amplitude:g} mV, not one")
    return found[0]


def points(records: list, amplitudes=AMPLITUDES_MV) -> list:
    """Each (corner, sample, amplitude) point with every group's figures, in the order of the runs."""
    by_sample = defaultdict(dict)
    for record in records:
        key = (record["corner"], record["sample"])
        if record["group"] in by_sample[key]:
            raise LeakError(f"{key[0]} sample {key[1]} holds two runs of {record['group']}")
        by_sample[key][record["group"]] = record
    rows = []
    for (corner, sample), runs in by_sample.items():
        missing = [name for name in (*REFERENCES, *GROUPS) if name not in runs]
        if missing:
            raise LeakError(f"{corner} sample {sample} has no run of {', '.join(missing)}")
        unsettled = [name for name, record in runs.items() if not record["settled"]]
        if unsettled:
            raise LeakError(f"{corner} sample {sample}: the runs of {', '.join(unsettled)} failed the settling check")
        commits = {record["commit"] for record in runs.values()}
        for amplitude in amplitudes:
            entries, phasors = {}, {}
            for name, record in runs.items():
                entries[name] = at_amplitude(record["amplitudes"], amplitude, f"{corner} sample {sample}, {name}")
                phasors[name] = at_amplitude(record["phasors"], amplitude, f"{corner} sample {sample}, {name}")
            rows.append(dict(corner=corner, sample=sample, amplitude_mv=amplitude, entries=entries, phasors=phasors,
                             commits=sorted(commits)))
    return rows


def phasor_sum(groups: dict, floor: complex) -> complex:
    """The floor plus each group's phasor with the floor taken out, which is 'all' if the leaks add linearly."""
    return floor + sum(value - floor for value in groups.values())


def summarise(point: dict) -> dict:
    """A point's root sum square, phasor sum and largest group at f0 and 3f0."""
    result = {}
    entries = point["entries"]
    for harmonic in ("f0", "3f0"):
        name = f"out_{harmonic}_mv"
        groups = {group: entries[group][name] for group in GROUPS}
        rss = leak_rss(groups, entries["none"][name])
        linear = abs(phasor_sum({group: complex(*point["phasors"][group][harmonic]) for group in GROUPS},
                                complex(*point["phasors"]["none"][harmonic])))
        result[harmonic] = dict(rss_mv=rss, rss_db=20 * math.log10(rss / entries["all"][name]),
                                linear_mv=linear, linear_db=20 * math.log10(linear / entries["all"][name]),
                                largest=largest_group(groups))
    return result


def sample_order(rows: list, corners=tuple(ROWS)) -> list:
    rank = {corner: index for index, corner in enumerate(corners)}
    return sorted(rows, key=lambda row: (rank.get(row["corner"], len(rank)), row["corner"], row["sample"], row["amplitude_mv"]))


def decibels(value: float) -> str:
    """A signed difference in dB to one decimal, with no negative zero."""
    text = f"{value:+.1f}"
    return "+0.0" if text == "-0.0" else text


def tables(rows: list, signoff_commit: str) -> list:
    """The three tables of the doc's subsection: f0 and 3f0 by group in mV and dBc, and 4f0 by group."""
    names = [*REFERENCES, *GROUPS]
    heads = ["all", "none", *GROUPS.values()]
    where = f"{HEADER[2:]}{signoff_commit}"
    made = []
    for harmonic in ("f0", "3f0"):
        lines = [f"| {where} | " + " | ".join(heads) + " | root sum square | phasor sum | largest |",
                 "|---|" + "---|" * (len(heads) + 3)]
        for row in rows:
            summary = summarise(row)[harmonic]
            cells = [f"{row['entries'][name][f'out_{harmonic}_mv']:.2f} ({row['entries'][name][f'hrr_{harmonic}_db']:.1f})"
                     for name in names]
            lines.append(f"| {row['corner']} sample {row['sample']}, {row['amplitude_mv']:g} mV | " + " | ".join(cells)
                         + f" | {summary['rss_mv']:.2f} ({decibels(summary['rss_db'])} dB) | {summary['linear_mv']:.2f} "
                         f"({decibels(summary['linear_db'])} dB) | {GROUPS[summary['largest']]} |")
        made.append(lines)
    lines = [f"| {where} | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for row in rows:
        lines.append(f"| {row['corner']} sample {row['sample']}, {row['amplitude_mv']:g} mV | "
                     + " | ".join(f"{row['entries'][name]['out_4f0_mv']:.1f}" for name in names) + " |")
    made.append(lines)
    return made


SUBSECTION = "### Leak by device group"
HEADER = "| hrr at "


def write_doc(path, made: list):
    """Replace the study's tables in the doc's subsection, in order: those whose header opens with HEADER."""
    path = Path(path)
    if not path.is_file():
        raise LeakError(f"no doc at {path}")
    lines = path.read_text().splitlines()
    if lines.count(SUBSECTION) != 1:
        raise LeakError(f"{path} holds {lines.count(SUBSECTION)} headings {SUBSECTION!r}, not one")
    start = lines.index(SUBSECTION) + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("#")), len(lines))

    # Find the study's tables
    blocks, index = [], start
    while index < end:
        if lines[index].startswith("|"):
            first = index
            while index < end and lines[index].startswith("|"):
                index += 1
            if lines[first].startswith(HEADER):
                blocks.append((first, index))
        else:
            index += 1
    if len(blocks) != len(made):
        raise LeakError(f"{path}: {SUBSECTION!r} holds {len(blocks)} tables of the study, which writes {len(made)}")
    for (first, last), table in reversed(list(zip(blocks, made))):
        lines[first:last] = table
    path.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m ottprim.analysis.leak",
                                     description="Split the block's f0 and 3f0 leak by device group.")
    commands = parser.add_subparsers(dest="command", required=True)
    pick = commands.add_parser("worst", help="list the worst samples of sign-off's values")
    pick.add_argument("values", help="sign-off's spec/values.csv")
    pick.add_argument("--by-f0", type=int, default=3, help="samples by f0 at each corner")
    pick.add_argument("--by-3f0", type=int, default=1, help="samples by 3f0 at each corner")
    sort = commands.add_parser("groups", help="count an extracted netlist's devices by group")
    sort.add_argument("netlist", help="the extracted netlist or a run's cells.spice")
    rerun_parser = commands.add_parser("run", help="rerun the worst samples with each group's mismatch alone")
    rerun_parser.add_argument("--runs", required=True, help="sign-off's spec/hrr folder")
    rerun_parser.add_argument("--values", required=True, help="sign-off's spec/values.csv")
    rerun_parser.add_argument("--out", required=True, help="folder for the reruns")
    rerun_parser.add_argument("--by-f0", type=int, default=3, help="samples by f0 at each corner")
    rerun_parser.add_argument("--by-3f0", type=int, default=1, help="samples by 3f0 at each corner")
    rerun_parser.add_argument("--group", action="append", help="a group to run, repeatable; all of them by default")
    rerun_parser.add_argument("--jobs", "-j", type=int, default=1, help="runs at once")
    table_parser = commands.add_parser("table", help="table the reruns, and write them into the doc")
    table_parser.add_argument("out", help="the reruns' folder")
    table_parser.add_argument("--signoff-commit", required=True, help="the commit of the sign-off whose folders were rerun")
    table_parser.add_argument("--doc", help="doc whose subsection 'Leak by device group' takes the tables")
    args = parser.parse_args(argv)

    def log(line):
        print(line, file=sys.stderr, flush=True)

    try:
        if args.command == "worst":
            for corner, sample in choose(read_values(args.values), by_f0=args.by_f0, by_3f0=args.by_3f0):
                print(f"{corner} sample {sample}")
        elif args.command == "groups":
            path = Path(args.netlist)
            if not path.is_file():
                raise LeakError(f"no netlist at {path}")
            for group, count in sorted(counts(classify(parse(path.read_text()))).items()):
                print(f"{group} {count}")
        elif args.command == "run":
            if args.jobs < 1:
                raise LeakError("--jobs must be at least 1")
            chosen = choose(read_values(args.values), by_f0=args.by_f0, by_3f0=args.by_3f0)
            log("leak: samples " + ", ".join(f"{corner} {sample}" for corner, sample in chosen))
            groups = args.group or [*REFERENCES, *GROUPS]
            for group in groups:
                if group not in (*REFERENCES, *GROUPS, DUMMIES):
                    raise LeakError(f"{group!r} is no group")
            records = run_all(args.runs, chosen, groups, args.out, args.jobs, log)
            log(f"leak: {len(records)} runs, {sum(record['core_seconds'] for record in records):.0f} core-seconds")
        else:
            rows = sample_order(points(load(args.out)))
            made = tables(rows, args.signoff_commit)
            print("\n\n".join("\n".join(table) for table in made))
            if args.doc:
                write_doc(args.doc, made)
                log(f"leak: wrote {len(made)} tables into {args.doc}")
    except (LeakError, StudyError) as problem:
        print(f"leak: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
