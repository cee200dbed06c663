# Paths from a pair's offset to the output's f0
#
# Predicts, for each of the three device groups that lead the mismatch rows, the output f0 and 3f0
# that a threshold offset between the two devices of one pair gives, and checks each prediction
# against a run with an explicit offset of the same size.
#
#   python3 -m ottprim.analysis.leak_paths FOLDER --out DIR [--record FILE]
#
# FOLDER is a nominal run folder of sign-off's hrr bench (run.sp, cells.spice, post.log.cmd and the
# job's spice/.spiceinit above it). The analysis reruns its first amplitude only, once with the
# devices' small-signal parameters saved (the probe) and twice per group with an ideal offset of
# plus and minus one Pelgrom sigma in series with the pair's gates, in scratch copies under DIR.
#
# The prediction linearises the block about its driven operating point. Each pair's gm, gds and
# gmbs come from the probe as waveforms over one period, and the offset becomes a small current in
# the pair that carries it. A core half is then two nodes, s and d, with their capacitances, which
# the probe also gives; the sink holds the half's mean current. An offset in the I buffer moves its
# outputs apart at 2f0 and, through its tail's capacitance, together at f0, and both reach the core
# gates through the buffer's load. The output and the buffer's load each take one pole, fitted to
# the probe's own ratio of voltage to current. The core gates' own swing, which the offset also
# moves, is left out.

import argparse
import cmath
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pelgrom
from .spectrum import SpectrumError, read_table, resample
from .step_study import TRAN, StudyError, commit, read_folder, simulate

F0 = 50e6
GRID = 25e-12

# The first amplitude of the hrr deck and the later of its two windows there, 27 periods in
STOP = 620e-9
WINDOW = 540e-9
PERIODS = 4

# Harmonics kept in the periodic solves
HARMONICS = 60

# A prediction must meet its run within this factor either way
AGREEMENT = 1.5

# The simulator reports a device's parameters from its higher terminal, so node s must stay above d
DOUBLER_HEADROOM = 0.0

DEVICE = "sky130_fd_pr__nfet_01v8"
FINGER = re.compile(rf"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{DEVICE}\s+(.*)$", re.M)
QUANTITIES = ("gm", "gds", "gmbs", "id")


class PathError(ValueError):
    """A netlist, run or result that the analysis can't use."""


@dataclass(frozen=True)
class Group:
    name: str
    positive: str
    negative: str
    title: str


@dataclass(frozen=True)
class Half:
    name: str
    top: tuple
    doubler: tuple
    s: str
    d: str


GROUPS = (
    Group("buffer", "ip", "in", "I buffer's input pair (drive, pair_i)"),
    Group("top", "tap", "tan", "top pair of half A"),
    Group("doubler", "dap", "dan", "doubler of half A"),
)
HALVES = (
    Half("a", ("tap", "tan"), ("dap", "dan"), "xcore_s_a", "xcore_d_a"),
    Half("b", ("tbp", "tbn"), ("dbp", "dbn"), "xcore_s_b", "xcore_d_b"),
)

# The I buffer's outputs drive the doubler of half A and the top pair of half B
BUFFER_LOADS = (("a", "doubler", ("dap", "dan")), ("b", "top", ("tbp", "tbn")))

GATES = ("ip", "in", "tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn")
VOLTAGES = ("outp", "outn", "xcore_s_a", "xcore_s_b", "xcore_d_a", "xcore_d_b") + GATES + (
    "xdrive_gbias", "iref", "tail_i", "tail_q", "xdrive_i_p", "xdrive_i_n", "xdrive_q_p", "xdrive_q_n")


# Netlist

def fingers(netlist: str) -> dict:
    """The extracted block's nfet fingers by gate node: (instance, drain, source, w, l) each."""
    found = {}
    for name, drain, gate, source, _, rest in FINGER.findall(netlist):
        sizes = dict(re.findall(r"\b([wl])=(\S+)", rest))
        if "w" not in sizes or "l" not in sizes:
            raise PathError(f"finger {name} gives no w or l")
        try:
            size = (float(sizes["w"]), float(sizes["l"]))
        except ValueError:
            raise PathError(f"finger {name} has a size that is not a number") from None
        found.setdefault(gate, []).append((name, drain, source, *size))
    missing = [gate for gate in GATES if gate not in found]
    if missing:
        raise PathError(f"the netlist has no finger on gate {', '.join(missing)}")
    for positive, negative in zip(GATES[::2], GATES[1::2]):
        sizes = {(w, l) for gate in (positive, negative) for *_, w, l in found[gate]}
        if len(found[positive]) != len(found[negative]) or len(sizes) != 1:
            raise PathError(f"the pair on {positive} and {negative} is not two equal devices")
    return found


def sigma_mv(group: Group, found: dict) -> float:
    """One sigma of the pair's offset from the kit's Pelgrom figures, counted from the netlist."""
    _, _, _, w, l = found[group.positive][0]
    return pelgrom.sigma_offset_mv(w, l, len(found[group.positive]))


def with_offset(netlist: str, group: Group, offset: float) -> str:
    """The netlist with the positive gate's fingers moved down by offset/2 and the negative's up by offset/2."""
    moved = {group.positive: f"{group.positive}_offset", group.negative: f"{group.negative}_offset"}

    # Move each finger's gate onto its own node
    def rewire(match):
        name, drain, gate, source, bulk, rest = match.groups()
        return f"{name} {drain} {moved.get(gate, gate)} {source} {bulk} {DEVICE} {rest}"

    for gate in moved:
        if not any(match[2] == gate for match in FINGER.findall(netlist)):
            raise PathError(f"the netlist has no finger on gate {gate}")
    text = FINGER.sub(rewire, netlist)
    ends = re.findall(r"^\.ends\b.*$", text, re.M)
    if len(ends) != 1:
        raise PathError(f"the netlist holds {len(ends)} .ends lines, not one")

    # Hang the sources in series with the gates
    sources = (f"Voffset_{group.positive} {moved[group.positive]} {group.positive} dc {-offset / 2:.6e}\n"
               f"Voffset_{group.negative} {moved[group.negative]} {group.negative} dc {offset / 2:.6e}\n")
    return text.replace(ends[0], sources + ends[0])


# Decks

def device(instance: str, quantity: str) -> str:
    return f"@m.xdut.{instance.lower()}.m{DEVICE}[{quantity}]"


def control(deck: str, saves: list, sums: list) -> str:
    """The deck with its control block replaced and its run cut to the first amplitude."""
    tran = TRAN.findall(deck)
    if len(tran) != 1:
        raise PathError("the deck must hold exactly one tran line of four values")
    step, largest = tran[0][1], tran[0][7]
    blocks = re.findall(r"^\.control\s*$.*?^\.endc\s*$", deck, re.M | re.S | re.I)
    if len(blocks) != 1:
        raise PathError(f"the deck holds {len(blocks)} control blocks, not one")
    names = [line.split()[1] for line in sums]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
             f"tran {step} {STOP * 1e9:g}n 0 {largest}", *sums, "wrdata paths.txt " + " ".join(names), ".endc"]
    return deck.replace(blocks[0], "\n".join(lines))


def probe_lines(found: dict, offset: bool = False) -> tuple:
    """What a run saves, and the vectors it writes: voltages, and per gate the sums of its fingers' parameters."""
    saves = ["v(outp)", "v(outn)"] + [f"v(xdut.{name})" for name in VOLTAGES[2:]]
    sums = ["let outp = v(outp)", "let outn = v(outn)"] + [f"let v_{name} = v(xdut.{name})" for name in VOLTAGES[2:]]
    if offset:
        return saves, sums
    saves += [device(name, quantity) for gate in GATES for name, *_ in found[gate] for quantity in QUANTITIES]
    sums += [f"let {quantity}_{gate} = " + " + ".join(device(name, quantity) for name, *_ in found[gate])
             for gate in GATES for quantity in QUANTITIES]
    return saves, sums


def lay_out(folder: Path, deck: str, netlist: str, init: str):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("paths.txt", "run.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(init)


def run(folder: Path, log) -> dict:
    try:
        simulate(folder, log)
    except StudyError as problem:
        raise PathError(str(problem)) from None
    return read_run(folder / "paths.txt")


def read_run(path: Path) -> dict:
    """One period of every column, averaged over the window's periods, and the DC operating point
    that the run started from."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no data file at {path}")
    try:
        table = resample(read_table(path.read_text()), GRID)
    except (SpectrumError, UnicodeDecodeError) as problem:
        raise PathError(f"{path}: {problem}") from None
    per_period = round(1 / (F0 * GRID))
    first = int(round((WINDOW - table["time"][0]) / GRID))
    end = first + PERIODS * per_period
    if first < 0 or end > len(table["time"]):
        raise PathError(f"{path} does not cover {PERIODS} periods from {WINDOW * 1e9:.0f} ns")
    period = {name: values[first:end].reshape(PERIODS, per_period).mean(axis=0)
              for name, values in table.items() if name != "time"}
    period["operating_point"] = {name: float(values[0]) for name, values in table.items() if name != "time"}
    return period


def column(period: dict, name: str) -> np.ndarray:
    if name not in period:
        raise PathError(f"the run wrote no column {name}")
    return period[name]


# Arithmetic

def coefficients(values: np.ndarray) -> np.ndarray:
    """Two-sided Fourier coefficients of one period; the phasor of harmonic k is twice entry k."""
    return np.fft.fft(values) / len(values)


def phasor(values: np.ndarray, harmonic: int) -> complex:
    return complex(2 * coefficients(values)[harmonic])


def one_pole(measured: complex, harmonic: int, signed: bool = False) -> tuple:
    """Gain and time constant of K / (1 + j w tau) that give `measured` at `harmonic` f0.

    With `signed` the gain may be negative, as for an inverting stage.
    """
    gain_sign = 1.0
    angle = cmath.phase(measured)
    if signed and abs(angle) > math.pi / 2:
        gain_sign, angle = -1.0, cmath.phase(-measured)
    if not -math.pi / 2 < angle <= 0:
        raise PathError(f"a ratio at {angle * 180 / math.pi:.1f} degrees has no one-pole reading")
    product = math.tan(-angle)
    return gain_sign * abs(measured) * math.hypot(1, product), product / (2 * math.pi * harmonic * F0)


def pole_response(gain: float, tau: float, harmonics: np.ndarray, blocked_dc: bool = False) -> np.ndarray:
    response = gain / (1 + 2j * math.pi * harmonics * F0 * tau)
    if blocked_dc:
        response = np.where(harmonics == 0, 0, response)
    return response


def solve_half(top, drain, source, node_s, node_d, top_current, doubler_current, harmonics=HARMONICS) -> dict:
    """Two-sided coefficients of a half's output current for small currents injected in its pairs.

    top is the top pair's gm + gds + gmbs at node s, drain the doubler's gds, source the doubler's
    gm + gds + gmbs at node d, all over one period; node_s and node_d are the two nodes'
    capacitances. The top pair's drains sit at the output, whose swing is left out.
    """
    samples = len(top)
    if samples <= 4 * harmonics:
        raise PathError(f"{samples} samples a period are too few for {harmonics} harmonics")
    order = np.arange(-harmonics, harmonics + 1)

    def mixing(values):
        return coefficients(values)[(order[:, None] - order[None, :]) % samples]

    def spectrum(values):
        return coefficients(values)[order % samples]

    # Solve the periodic swings of nodes s and d
    derivative = np.diag(2j * math.pi * F0 * order)
    system = np.block([[mixing(top + drain) + node_s * derivative, -mixing(source)],
                       [mixing(drain), -mixing(source) - node_d * derivative]])
    injected = np.concatenate((spectrum(top_current) - spectrum(doubler_current), -spectrum(doubler_current)))
    try:
        swing = np.linalg.solve(system, injected)
    except np.linalg.LinAlgError:
        raise PathError("the half's small-signal system is singular") from None
    current = spectrum(top_current) - mixing(top) @ swing[:len(order)]
    return {"current": dict(zip(order.tolist(), current)), "s": dict(zip(order.tolist(), swing[:len(order)])),
            "d": dict(zip(order.tolist(), swing[len(order):]))}


def summed(parts: list) -> dict:
    total = {}
    for part in parts:
        for order, value in part.items():
            total[order] = total.get(order, 0) + value
    return total


def time_wave(spectrum: dict, samples: int) -> np.ndarray:
    """A real waveform of one period from two-sided coefficients."""
    full = np.zeros(samples, dtype=complex)
    for order, value in spectrum.items():
        full[order % samples] += value
    return np.real(np.fft.ifft(full) * samples)


# The three paths

@dataclass
class Probe:
    """The block's small-signal figures over one period at 100 mV, nominal devices."""

    period: dict
    output_gain: float
    output_tau: float
    node_s: dict
    bypass: dict
    tail: float
    buffer_gain: dict
    buffer_tau: dict


def read_probe(period: dict) -> Probe:
    # Check each doubler's frame
    for half in HALVES:
        headroom = column(period, f"v_{half.s}") - column(period, f"v_{half.d}")
        if headroom.min() <= DOUBLER_HEADROOM:
            raise PathError(f"node s of half {half.name.upper()} falls to {headroom.min() * 1e3:.1f} mV under d")

    # Fit the output's pole at 4f0
    output = phasor(column(period, "outp") - column(period, "outn"), 4)
    current = phasor(sum(column(period, f"id_{gate}") for half in HALVES for gate in half.top), 4)
    output_gain, output_tau = one_pole(-output / current, 4)

    # Read nodes d and s of each half and the I buffer's tail at 2f0
    bypass, node_s = {}, {}
    for half in HALVES:
        doubler = sum(column(period, f"id_{gate}") for gate in half.doubler)
        top = sum(column(period, f"id_{gate}") for gate in half.top)
        bypass[half.name] = capacitance(doubler, column(period, f"v_{half.d}"), f"node d of half {half.name.upper()}")
        node_s[half.name] = capacitance(top - doubler, column(period, f"v_{half.s}"), f"node s of half {half.name.upper()}")
    tail = capacitance(column(period, "id_ip") + column(period, "id_in"), column(period, "v_tail_i"), "the I buffer's tail")

    # Fit the buffer's load to each pair of gates at f0
    difference = column(period, "id_ip") - column(period, "id_in")
    buffer_gain, buffer_tau = {}, {}
    for half, _, (positive, negative) in BUFFER_LOADS:
        gates = column(period, f"v_{positive}") - column(period, f"v_{negative}")
        buffer_gain[half], buffer_tau[half] = one_pole(phasor(gates, 1) / phasor(difference, 1), 1, signed=True)
    return Probe(period, output_gain, output_tau, node_s, bypass, tail, buffer_gain, buffer_tau)


def capacitance(current: np.ndarray, voltage: np.ndarray, where: str) -> float:
    """A node's capacitance from the current into it and its voltage at 2f0."""
    admittance = phasor(current, 2) / phasor(voltage, 2)
    if not math.pi / 4 < cmath.phase(admittance) < 3 * math.pi / 4:
        raise PathError(f"{where} reads at {math.degrees(cmath.phase(admittance)):.0f} degrees, not as a capacitance")
    return admittance.imag / (4 * math.pi * F0)


def half_parameters(probe: Probe, half: Half) -> tuple:
    period = probe.period
    top = sum(column(period, f"{quantity}_{gate}") for gate in half.top for quantity in ("gm", "gds", "gmbs"))
    drain = sum(column(period, f"gds_{gate}") for gate in half.doubler)
    source = sum(column(period, f"{quantity}_{gate}") for gate in half.doubler for quantity in ("gm", "gds", "gmbs"))
    return top, drain, source, probe.node_s[half.name], probe.bypass[half.name]


def gate_swing(probe: Probe, offset: float) -> tuple:
    """The differential and common-mode swings at the I buffer's two pairs of core gates, and the
    swing of its tail, for an offset at its input."""
    period = probe.period
    gm = {gate: column(period, f"gm_{gate}") for gate in ("ip", "in")}
    conductance = {gate: sum(column(period, f"{quantity}_{gate}") for quantity in ("gm", "gds", "gmbs"))
                   for gate in ("ip", "in")}
    step = {"ip": -offset / 2, "in": offset / 2}
    samples = len(gm["ip"])
    order = np.arange(-HARMONICS, HARMONICS + 1)

    def mixing(values):
        return coefficients(values)[(order[:, None] - order[None, :]) % samples]

    # Solve the tail's periodic swing, the tail's capacitance taking what the pair adds
    derivative = 2j * math.pi * F0 * order
    system = mixing(conductance["ip"] + conductance["in"]) + np.diag(probe.tail * derivative)
    tail = np.linalg.solve(system, coefficients(gm["ip"] * step["ip"] + gm["in"] * step["in"])[order % samples])
    common = probe.tail * derivative * tail
    difference = (coefficients(gm["ip"] * step["ip"] - gm["in"] * step["in"])[order % samples]
                  - mixing(conductance["ip"] - conductance["in"]) @ tail)

    # Carry both through the buffer's load. A common current pulls both outputs down whichever
    # output drives which gate, so the common mode takes half the load's magnitude with a minus sign.
    swings = {}
    for half, _, _ in BUFFER_LOADS:
        load = pole_response(probe.buffer_gain[half], probe.buffer_tau[half], order, blocked_dc=True)
        swings[half] = (time_wave(dict(zip(order.tolist(), load * difference)), samples),
                        time_wave(dict(zip(order.tolist(), -np.sign(probe.buffer_gain[half]) * load / 2 * common)),
                                  samples))
    return swings, time_wave(dict(zip(order.tolist(), tail)), samples)


def predict(probe: Probe, group: Group, offset: float) -> dict:
    """Output phasors at f0 and 3f0 for an offset, in V, with the path's inner figures."""
    period = probe.period
    zero = np.zeros_like(column(period, "outp"))
    injected = {half.name: [zero, zero] for half in HALVES}
    inner = {}

    # Place the offset's current in its pair
    def pair(positive, negative, step):
        return step / 2 * (column(period, f"gm_{positive}") - column(period, f"gm_{negative}"))

    if group.name == "top":
        injected["a"][0] = pair("tap", "tan", -offset)
    elif group.name == "doubler":
        injected["a"][1] = pair("dap", "dan", -offset)
    elif group.name == "buffer":
        swings, tail = gate_swing(probe, offset)
        by_path = [{half.name: [zero, zero] for half in HALVES} for _ in range(2)]
        inner["tail_f0_mv"] = abs(phasor(tail, 1)) * 1e3
        for half, part, (positive, negative) in BUFFER_LOADS:
            differential, common = swings[half]
            total = column(period, f"gm_{positive}") + column(period, f"gm_{negative}")
            injected[half][0 if part == "top" else 1] = pair(positive, negative, differential) + common * total
            inner[f"gate_2f0_{half}_mv"] = abs(phasor(differential, 2)) * 1e3
            inner[f"gate_common_f0_{half}_mv"] = abs(phasor(common, 1)) * 1e3
            by_path[0][half][0 if part == "top" else 1] = pair(positive, negative, differential)
            by_path[1][half][0 if part == "top" else 1] = common * total
    else:
        raise PathError(f"no path for group {group.name}")

    # Solve both halves and load the output
    solved = {half.name: solve_half(*half_parameters(probe, half), *injected[half.name]) for half in HALVES}
    current = summed([solved[half.name]["current"] for half in HALVES])
    for half in HALVES:
        for node in ("s", "d"):
            inner[f"{node}_f0_{half.name}_mv"] = abs(2 * solved[half.name][node][1]) * 1e3

    # Split the buffer's f0 between its gates' 2f0 and its tail
    if group.name == "buffer":
        output = pole_response(probe.output_gain, probe.output_tau, np.array([1]))[0]
        for name, sources in zip(("output_f0_by_gate_2f0_mv", "output_f0_by_tail_mv"), by_path):
            part = summed([solve_half(*half_parameters(probe, half), *sources[half.name])["current"] for half in HALVES])
            inner[name] = abs(2 * output * part.get(1, 0)) * 1e3
    result = {}
    for harmonic in (1, 3):
        load = pole_response(probe.output_gain, probe.output_tau, np.array([harmonic]))[0]
        result[harmonic] = complex(-2 * load * current.get(harmonic, 0))
    result["inner"] = inner
    return result


def measured(plus: dict, minus: dict) -> dict:
    """The output's response to the offset from runs at plus and minus the offset, f0 and 3f0 phasors."""
    output = {sign: column(run, "outp") - column(run, "outn") for sign, run in (("+", plus), ("-", minus))}
    result = {harmonic: (phasor(output["+"], harmonic) - phasor(output["-"], harmonic)) / 2 for harmonic in (1, 3)}
    inner = {f"gate_2f0_{half}_mv": abs(phasor(
        (column(plus, f"v_{p}") - column(plus, f"v_{n}")) - (column(minus, f"v_{p}") - column(minus, f"v_{n}")), 2)) / 2 * 1e3
        for half, _, (p, n) in BUFFER_LOADS}
    for half, _, (p, n) in BUFFER_LOADS:
        common = [(column(run, f"v_{p}") + column(run, f"v_{n}")) / 2 for run in (plus, minus)]
        inner[f"gate_common_f0_{half}_mv"] = abs(phasor(common[0] - common[1], 1)) / 2 * 1e3

    # Read the common-mode f0 on every pair of core gates, which the model leaves out in the core
    for p, n in (gates for half in HALVES for gates in (half.top, half.doubler)):
        common = [(column(run, f"v_{p}") + column(run, f"v_{n}")) / 2 for run in (plus, minus)]
        inner[f"common_f0_{p}_{n}_mv"] = abs(phasor(common[0] - common[1], 1)) / 2 * 1e3
    inner["tail_f0_mv"] = abs(phasor(column(plus, "v_tail_i") - column(minus, "v_tail_i"), 1)) / 2 * 1e3
    for half in HALVES:
        for node, name in (("s", half.s), ("d", half.d)):
            inner[f"{node}_f0_{half.name}_mv"] = abs(phasor(column(plus, f"v_{name}") - column(minus, f"v_{name}"), 1)) / 2 * 1e3
    result["inner"] = inner
    return result


def compare(predicted: float, simulated: float, agreement: float = AGREEMENT) -> tuple:
    """The ratio of run to prediction, and whether it lies within the agreement either way."""
    if not (predicted > 0 and simulated > 0):
        raise PathError(f"an output of {predicted} or {simulated} V is not a response")
    ratio = simulated / predicted
    return ratio, 1 / agreement <= ratio <= agreement


def worst(ratios: dict) -> tuple:
    """The group whose ratio lies furthest from one, either way."""
    if not ratios:
        raise PathError("no group was compared")
    name = max(ratios, key=lambda key: abs(math.log(ratios[key])))
    return name, ratios[name]


# Command

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Predict each pair's offset path to the output f0 and check it by run.")
    parser.add_argument("folder", help="a nominal run folder of sign-off's hrr bench")
    parser.add_argument("--out", default="build/paths", help="scratch folder for the runs")
    parser.add_argument("--init", help="the job's start-up file, if not in spice/.spiceinit above the folder")
    parser.add_argument("--record", help="write the figures as JSON")
    args = parser.parse_args(argv)

    def log(line):
        print(line, flush=True)

    try:
        record = analyse(Path(args.folder), Path(args.out), log, args.init)
    except (PathError, StudyError, pelgrom.HandError, OSError) as problem:
        log(f"FAIL leak paths: {problem}")
        return 1
    if args.record:
        Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
        log(f"leak_paths: wrote {args.record}")
    name, ratio = worst({group: figures["ratio"] for group, figures in record["groups"].items()})
    within = 1 / AGREEMENT <= ratio <= AGREEMENT
    log(("pass" if within else "FAIL") + f" worst ratio {ratio:.3f} ({name}), within {1 / AGREEMENT:.3f} to {AGREEMENT:.3f}")
    return 0 if within else 1


def analyse(folder: Path, out: Path, log, init=None) -> dict:
    source = read_folder(folder, init)
    if source["seed"]:
        raise PathError(f"{folder} is a mismatch sample; the paths are read on nominal devices")
    netlist = source["netlist"].read_text()
    found = fingers(netlist)

    # Check the first amplitude
    amplitude = re.findall(r"^\.param\b.*\ba1=(\S+)", source["deck"], re.M)
    if not amplitude or amplitude[-1] not in ("0.1", "100m"):
        raise PathError(f"the deck's first amplitude is {amplitude[-1] if amplitude else 'not set'}, not 100 mV")

    # Probe the nominal block
    log(f"leak_paths: probe of {source['title']} at 100 mV, nominal devices")
    lay_out(out / "probe", control(source["deck"], *probe_lines(found)), netlist, source["init"])
    probe = read_probe(run(out / "probe", log))
    log(f"leak_paths: output pole {probe.output_gain:.0f} ohm, {probe.output_tau * 1e12:.0f} ps")
    for half in HALVES:
        log(f"leak_paths: half {half.name.upper()}, node d {probe.bypass[half.name] * 1e12:.2f} pF, "
            f"node s {probe.node_s[half.name] * 1e12:.2f} pF")
    log(f"leak_paths: I buffer's tail {probe.tail * 1e15:.0f} fF")
    for name in probe.buffer_gain:
        log(f"leak_paths: I buffer to half {name.upper()}'s gates {probe.buffer_gain[name]:.0f} ohm, "
            f"{probe.buffer_tau[name] * 1e9:.2f} ns")
    record = dict(commit=commit(), folder=Path(*Path(source["folder"]).parts[-4:]).as_posix(), title=source["title"], amplitude_mv=100,
                  output_ohm=probe.output_gain, output_tau_ps=probe.output_tau * 1e12,
                  bypass_pf={name: value * 1e12 for name, value in probe.bypass.items()},
                  tail_ff=probe.tail * 1e15,
                  node_s_pf={name: value * 1e12 for name, value in probe.node_s.items()},
                  buffer_ohm=probe.buffer_gain, buffer_tau_ns={name: value * 1e9 for name, value in probe.buffer_tau.items()},
                  rest=rest_figures(probe), groups={})

    # Predict and run each group
    for group in GROUPS:
        offset = sigma_mv(group, found) * 1e-3
        log(f"leak_paths: {group.name}, {group.title}, offset {offset * 1e3:.3f} mV (1 sigma)")
        predicted = predict(probe, group, offset)
        runs = {}
        for sign in (1, -1):
            name = f"{group.name}_{'plus' if sign > 0 else 'minus'}"
            lay_out(out / name, control(source["deck"], *probe_lines(found, offset=True)),
                    with_offset(netlist, group, sign * offset), source["init"])
            runs[sign] = run(out / name, log)
        simulated = measured(runs[1], runs[-1])
        ratio, within = compare(abs(predicted[1]), abs(simulated[1]))
        figures = dict(offset_mv=offset * 1e3,
                       predicted_f0_mv=abs(predicted[1]) * 1e3, simulated_f0_mv=abs(simulated[1]) * 1e3,
                       predicted_3f0_mv=abs(predicted[3]) * 1e3, simulated_3f0_mv=abs(simulated[3]) * 1e3,
                       phase_difference_deg=math.degrees(cmath.phase(simulated[1] / predicted[1])),
                       ratio=ratio, ratio_3f0=compare(abs(predicted[3]), abs(simulated[3]))[0],
                       predicted_inner=predicted["inner"], simulated_inner=simulated["inner"])
        record["groups"][group.name] = figures
        log(f"leak_paths: {group.name} f0 predicted {figures['predicted_f0_mv'] / figures['offset_mv']:.3f} mV per mV, "
            f"run {figures['simulated_f0_mv'] / figures['offset_mv']:.3f} mV per mV, ratio {ratio:.3f}, "
            f"phase {figures['phase_difference_deg']:+.0f} degrees, {'within' if within else 'outside'} {AGREEMENT}")
        log(f"leak_paths: {group.name} 3f0 predicted {figures['predicted_3f0_mv'] / figures['offset_mv']:.3f} mV per mV, "
            f"run {figures['simulated_3f0_mv'] / figures['offset_mv']:.3f} mV per mV")
        for key in dict.fromkeys([*figures["predicted_inner"], *figures["simulated_inner"]]):
            predicted_value, seen = figures["predicted_inner"].get(key), figures["simulated_inner"].get(key)
            log(f"leak_paths: {group.name} {key}" + (f" predicted {predicted_value:.4f}" if predicted_value is not None else "")
                + (f" run {seen:.4f}" if seen is not None else ""))
    return record


def rest_figures(probe: Probe) -> dict:
    """Each pair's figures at the DC operating point and their mean over the driven period."""
    point = probe.period["operating_point"]
    figures = {}
    for gate in GATES:
        for name, scale in (("gm", 1e3), ("gds", 1e3), ("gmbs", 1e3), ("id", 1e6)):
            column_name = f"{name}_{gate}"
            if column_name not in point:
                raise PathError(f"the probe wrote no column {column_name}")
            unit = "ua" if name == "id" else "ms"
            figures.setdefault(gate, {})[f"{name}_{unit}_dc"] = point[column_name] * scale
            figures[gate][f"{name}_{unit}_driven"] = float(column(probe.period, column_name).mean()) * scale
    return figures


if __name__ == "__main__":
    sys.exit(main())
