# Quadrature all-pass network

import argparse
import math
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize

from .. import spice
from ..analysis import mim
from ..kit import KitError, kit_root, model_lines
from ..primitives.cap_array import MAX_SIDE, MIN_SIDE, CapArraySize
from ..primitives.res_array import MIN_LENGTH, ResArraySize
from .instances import Instance, render

F0_HZ = 50e6
OMEGA = 2 * math.pi * F0_HZ
COMMON_MODE_V = 1.2

SECTIONS = ("i1", "i2", "q1", "q2")
LEGS = ("p", "n")
PORTS = ("inp", "inn", "ip", "in", "qp", "qn", "vss")
OUTPUTS = ("ip", "in", "qp", "qn")
DRIVES = ("inp", "inn")

# Nets of each section as (a+, a-, b+, b-). The Q path lags I by 90 degrees at
# its b+ output, so qp is the Q path's b- and Q+ leads I+.
NETS = {"i1": ("inp", "inn", "i1p", "i1n"), "i2": ("i1p", "i1n", "ip", "in"),
        "q1": ("inp", "inn", "q1p", "q1n"), "q2": ("q1p", "q1n", "qn", "qp")}

# Plan's starting point, omega0 tau of each section, the larger first in each path
PLAN_OMEGA_TAU = {"i1": 1.427, "i2": 0.180, "q1": 4.902, "q2": 0.618}

# Conditions: RC of the kit from low to high passives, R and C apart, buffer gate and wiring per phase
RC_SPREAD = (0.70, 1.40)
APART = 0.15
# The buffers' input capacitance per phase: 73 fF at 100 mV in and 50 fF at 400 mV in, from transients
# of the drive at 0.85 times the input amplitude
LOADS_F = (45e-15, 75e-15)
WIRING_F = 10e-15

# Targets
PHASE_LIMIT_DEG = 0.2
BALANCE_LIMIT_DB = 0.03
MIN_INPUT_OHM = 500.0
MIN_GAIN = 0.7


class Corner(NamedTuple):
    """A corner: the kit's .lib section, supply, temperature and passive corner."""

    name: str
    process: str
    vdd: float
    temp_c: float
    passives: str


# Corners of the ngspice check, also judged by the design
CORNERS = (Corner("tt", "tt", 1.8, 27.0, "nom"),
           Corner("ss_hot_rclow", "ss", 1.71, 85.0, "low"), Corner("ss_hot_rchigh", "ss", 1.71, 85.0, "high"),
           Corner("ff_cold_rclow", "ff", 1.89, -40.0, "low"), Corner("ff_cold_rchigh", "ff", 1.89, -40.0, "high"))

# res_high_po model terms, checked against the kit's text by resistor_model()
HEAD_SHEET_OHM = 345.8312
HEAD_WIDTH_UM = 0.1558
BODY_END_UM = 0.247
SUBSTRATE_END_UM = 2.08
TNOM_C = 30.0

# Width of every resistor unit, the narrowest that the matching work of issue 10 can build on
RESISTOR_WIDTH = 1.41


class QafError(ValueError):
    """A size, kit file, figure or run that cannot be used."""


@dataclass(frozen=True)
class QafSize:
    """Resistor and capacitor of each lattice section, in signal order; both legs of a section are alike."""

    i1_r: ResArraySize
    i1_c: CapArraySize
    i2_r: ResArraySize
    i2_c: CapArraySize
    q1_r: ResArraySize
    q1_c: CapArraySize
    q2_r: ResArraySize
    q2_c: CapArraySize

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            kind = ResArraySize if field.name.endswith("_r") else CapArraySize
            if not isinstance(value, kind):
                raise QafError(f"qaf {field.name} must be a {kind.__name__}, not {type(value).__name__}")

    def resistor(self, section: str) -> ResArraySize:
        return getattr(self, f"{section}_r")

    def capacitor(self, section: str) -> CapArraySize:
        return getattr(self, f"{section}_c")


# Committed sizes, from `python3 -m ottprim.blocks.qaf --design`, then re-centred in co-simulation
# with the real drive and core: i1_c, i2_r, q1_r and q2_c moved by under 4 % so that the phase at the
# core's gates sits about 0.4 deg low at 100 mV and rises with the amplitude through the buffers.
# After extraction the phase sat 0.2 to 1.1 deg high over the corners, so q2_r grew by 1.3 %, from
# 35.58 um, to centre it on the extracted block (doc/quadrupler.md, Extracted block).
QAF = QafSize(
    i1_r=ResArraySize(w=2.85, l=27.12, units=2, connection="series"),
    i1_c=CapArraySize(w=12.88, l=12.88, units=2, rows=2),
    i2_r=ResArraySize(w=2.85, l=37.66, units=2, connection="series"),
    i2_c=CapArraySize(w=2.00, l=2.00, units=2, rows=2),
    q1_r=ResArraySize(w=2.85, l=55.86, units=2, connection="parallel"),
    q1_c=CapArraySize(w=26.91, l=26.91, units=4, rows=2),
    q2_r=ResArraySize(w=2.85, l=36.04, units=3, connection="series"),
    q2_c=CapArraySize(w=5.05, l=5.05, units=2, rows=2),
)


# Instances and netlist

def instance_name(kind: str, section: str, leg: str) -> str:
    return f"qaf_{kind}_{section}_{leg}"


def instances(size: QafSize) -> list[Instance]:
    """One instance per physical element: a resistor and a capacitor per leg of every section."""
    if not isinstance(size, QafSize):
        raise QafError(f"qaf instances need a QafSize, not {type(size).__name__}")
    found = []
    for section in SECTIONS:
        for leg in LEGS:
            found.append(Instance(instance_name("r", section, leg), size.resistor(section)))
            found.append(Instance(instance_name("c", section, leg), size.capacitor(section)))
    return found


def connections(size: QafSize) -> list[tuple[Instance, list[str]]]:
    """Each instance with the qaf nets on its ports, in the primitive's port order."""
    found = []
    for instance in instances(size):
        _, kind, section, leg = instance.name.split("_")
        a_plus, a_minus, b_plus, b_minus = NETS[section]
        start, across, end = (a_plus, a_minus, b_plus) if leg == "p" else (a_minus, a_plus, b_minus)

        # Wire resistor or capacitor
        if kind == "r":
            nets = [start, end, "vss"]
        else:
            nets = [end] * instance.size.units + [across, "vss"]
        if len(nets) != len(instance.ports):
            raise QafError(f"{instance.name}: {len(nets)} nets for {len(instance.ports)} ports")
        found.append((instance, nets))
    return found


def netlist(size: QafSize) -> str:
    """Every instance subcircuit followed by the qaf subcircuit."""
    wired = connections(size)
    sections = []
    for section in SECTIONS:
        elements = [dict(name=instance.name, nets=nets) for instance, nets in wired
                    if instance.name.split("_")[2] == section]
        sections.append(dict(name=section, inputs=NETS[section][:2], outputs=NETS[section][2:], elements=elements))
    parts = [render(instance) for instance, _ in wired]
    parts.append(spice.render("qaf.spice.j2", sections=sections))
    return "\n".join(part.rstrip("\n") for part in parts) + "\n"


# Kit passives

@dataclass(frozen=True)
class Passives:
    """res_high_po and MIM parameters at one corner and temperature, with extra scales on R and on the MIM capacitance."""

    sheet_ohm: float
    head_factor: float
    polycd_m: float
    tc1: float
    tc2: float
    mim_ff_um2: float
    mim_dw_um: float
    substrate_f_um2: float
    fox_factor: float
    temp_c: float = 27.0
    r_scale: float = 1.0
    c_scale: float = 1.0


def continuous(kit: str = "sky130") -> Path:
    return kit_root(kit) / "libs.tech" / "combined" / "continuous"


def kit_parameter(path: Path, name: str) -> float:
    """One .param of a kit parameter file at its corner value, without the random terms."""
    path = Path(path)
    if not path.is_file():
        raise QafError(f"no kit parameter file at {path}")
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", path.read_text(), re.M)
    if not found:
        raise QafError(f"{path} gives no {name}")
    try:
        return float(mim.evaluate(found[1], {"corner_factor": 1.0}))
    except (SyntaxError, mim.HandError) as error:
        raise QafError(f"{path}: {name} is not arithmetic ({found[1]})") from error


def model_body(path: Path, subcircuit: str) -> str:
    # Cut out one subcircuit
    path = Path(path)
    if not path.is_file():
        raise QafError(f"no kit model file at {path}")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{subcircuit}\b", text, re.M)
    end = re.search(rf"^\.ends\s+{subcircuit}\b", text, re.M)
    if not start or not end or end.start() < start.end():
        raise QafError(f"{path} has no subcircuit {subcircuit}")
    return re.sub(r"\s+", "", text[start.end():end.start()])


def global_number(path: Path, name: str) -> float:
    # Read one named number
    path = Path(path)
    if not path.is_file():
        raise QafError(f"no kit model file at {path}")
    found = re.search(rf"\b{name}\s*=\s*({mim.NUMBER})", path.read_text())
    if not found:
        raise QafError(f"{path} gives no {name}")
    return float(found[1])


def resistor_model(kit: str = "sky130") -> tuple[float, float, float]:
    """Refuse a kit whose res_high_po is not the model worked out here; return tc1, tc2 and the substrate capacitance in F/um2."""
    folder = continuous(kit)
    resistors = folder / "models_resistors.spice"
    body = model_body(resistors, "sky130_fd_pr__res_high_po")
    terms = (f"rhead_ps={HEAD_SHEET_OHM}", "rbody_dw={-0.001+sw_polycd*2e6}",
             "weff={w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", f"leff={{l+{BODY_END_UM}}}",
             f"rheadr0rbrhead_modelw={{weff+{HEAD_WIDTH_UM}}}l=1", "rbodyrbr1rbody_modelw={weff}l={leff}",
             f"xc0r0bsky130_fd_pr__model__parasitic__cap_p2psw={{weff}}l={{l+{SUBSTRATE_END_UM}}}m=0.5",
             f"xc1r1bsky130_fd_pr__model__parasitic__cap_p2psw={{weff}}l={{l+{SUBSTRATE_END_UM}}}m=0.5",
             "rsh={rhead_ps*sw_poly_head_res*", "rsh={sw_sky130_fd_pr__res_high_po_rs*",
             f"tc1={{tc1sky130_fd_pr__res_generic_pobody}}tc2={{tc2sky130_fd_pr__res_generic_pobody}}tnom={TNOM_C:g}")
    for term in terms:
        if term not in body:
            raise QafError(f"{resistors}: the res_high_po model has no '{term}', so the unit model no longer holds")
    tc1 = global_number(resistors, "tc1sky130_fd_pr__res_generic_pobody")
    tc2 = global_number(resistors, "tc2sky130_fd_pr__res_generic_pobody")

    # Read the substrate capacitance
    capacitors = folder / "models_capacitors.spice"
    substrate = model_body(capacitors, "sky130_fd_pr__model__parasitic__cap_p2ps")
    found = re.search(rf"crpf_precision=({mim.NUMBER})", substrate)
    if not found or "c0r0subc={l*w*crpf_precision*1e-12*sw_fox_poly_cap}" not in substrate:
        raise QafError(f"{capacitors}: the poly-to-substrate model is not c = l w crpf_precision")
    return tc1, tc2, float(found[1]) * 1e-12


def kit_passives(process: str = "tt", passives: str = "nom", temp_c: float = 27.0, kit: str = "sky130") -> Passives:
    """Passive parameters of the kit at a process, a passive corner (nom, low, high) and a temperature."""
    if passives not in ("nom", "low", "high"):
        raise QafError(f"passive corner {passives!r} is none of nom, low, high")
    folder = continuous(kit)
    fet = folder / f"parameters_fet_{process}.spice"
    if not fet.is_file():
        raise QafError(f"process {process!r} has no parameter file at {fet}")
    res = folder / f"parameters_res_{passives}.spice"
    cap = folder / f"parameters_cap_{passives}.spice"
    try:
        mim.check_model_form(kit)
        plates = mim.mim_parameters(cap)
    except (mim.HandError, OSError) as error:
        raise QafError(str(error)) from error
    tc1, tc2, substrate = resistor_model(kit)
    return Passives(sheet_ohm=kit_parameter(res, "sw_sky130_fd_pr__res_high_po_rs"),
                    head_factor=kit_parameter(res, "sw_poly_head_res"),
                    polycd_m=kit_parameter(fet, "sw_polycd"), tc1=tc1, tc2=tc2,
                    mim_ff_um2=plates.area_ff_um2, mim_dw_um=plates.dw_um, substrate_f_um2=substrate,
                    fox_factor=kit_parameter(cap, "sw_fox_poly_cap"), temp_c=temp_c)


# Element models

def effective_width(w: float, passives: Passives) -> float:
    # Follow the kit's weff; its 2 sw_polycd term mixes metres into um and is kept as written
    body_dw = -0.001 + passives.polycd_m * 2e6
    return w + body_dw - 0.0672 * max(0.69 - w, 0) + 2 * passives.polycd_m


def unit_resistance(w: float, l: float, passives: Passives) -> tuple[float, float]:
    """One res_high_po unit of the kit's model: its resistance in Ohm and its capacitance to the substrate at each end in F."""
    weff = effective_width(w, passives)
    if weff <= 0 or l <= 0:
        raise QafError(f"a res_high_po unit of {w} by {l} um has no body")
    head = HEAD_SHEET_OHM * passives.head_factor / (weff + HEAD_WIDTH_UM)
    delta = passives.temp_c - TNOM_C
    body = passives.sheet_ohm * (l + BODY_END_UM) / weff * (1 + passives.tc1 * delta + passives.tc2 * delta ** 2)
    end = 0.5 * weff * (l + SUBSTRATE_END_UM) * passives.substrate_f_um2 * passives.fox_factor
    return (head + body) * passives.r_scale, end


def resistance(size, passives: Passives) -> float:
    """Resistance of a res_array between a and b in Ohm."""
    unit, _ = unit_resistance(size.w, size.l, passives)
    return unit * size.units if size.connection == "series" else unit / size.units


def capacitance(size, passives: Passives) -> float:
    """Capacitance of a cap_array from its top plates to b in F, area and edge terms of the kit's model."""
    if size.w <= 0 or size.l <= 0:
        raise QafError(f"a MIM unit of {size.w} by {size.l} um is not a capacitor")
    dw = passives.mim_dw_um
    return size.units * passives.mim_ff_um2 * (size.w + dw) * (size.l + dw) * 1e-15 * passives.c_scale


def resistor_sigma_pct(size: ResArraySize, passives: Passives, kit: str = "sky130") -> float:
    """One sigma of a res_array's R from the kit's body and head mismatch constants, in percent."""
    path = continuous(kit) / "models_global.spice"
    body_constant = global_number(path, "sw_mm_sky130_fd_pr__res_high_po")
    head_constant = global_number(path, "sw_mm_sky130_fd_pr__res_generic_po_head")
    weff = effective_width(size.w, passives)
    head = HEAD_SHEET_OHM * passives.head_factor / (weff + HEAD_WIDTH_UM)
    unit, _ = unit_resistance(size.w, size.l, passives)
    body = unit / passives.r_scale - head
    spread = math.hypot(body * body_constant / math.sqrt(weff * (size.l + BODY_END_UM)),
                        head * head_constant / math.sqrt(weff + HEAD_WIDTH_UM))
    # Average over the units
    return 100 * spread / (body + head) / math.sqrt(size.units)


def parts_of(size: QafSize) -> dict:
    if not isinstance(size, QafSize):
        raise QafError(f"the qaf model needs a QafSize, not {type(size).__name__}")
    return {section: (size.resistor(section), size.capacitor(section)) for section in SECTIONS}


# Network model

def branches(parts: dict, passives: Passives) -> list[tuple[str, str, str, float]]:
    """Every branch as (node, node, kind, value): each resistor unit in S, each MIM array and substrate end in F.

    A part given as a number is an ideal element of that value in Ohm or F; the design's first stage uses them.
    """
    found = []
    for section in [section for section in SECTIONS if section in parts]:
        resistor, capacitor = parts[section]
        a_plus, a_minus, b_plus, b_minus = NETS[section]
        ideal = isinstance(resistor, float)
        if ideal:
            unit_ohm, end_f = resistor * passives.r_scale, 0.0
        else:
            unit_ohm, end_f = unit_resistance(resistor.w, resistor.l, passives)
        plates_f = capacitor * passives.c_scale if isinstance(capacitor, float) else capacitance(capacitor, passives)
        for leg, start, across, end in (("p", a_plus, a_minus, b_plus), ("n", a_minus, a_plus, b_minus)):
            found.append((across, end, "mim", plates_f))

            # Expand the resistor units
            if ideal:
                found.append((start, end, "resistor", 1 / unit_ohm))
            elif resistor.connection == "series":
                chain = [start, *[f"{section}{leg}_{index}" for index in range(1, resistor.units)], end]
                for left, right in zip(chain, chain[1:]):
                    found += [(left, right, "resistor", 1 / unit_ohm),
                              (left, "vss", "substrate", end_f), (right, "vss", "substrate", end_f)]
            else:
                found += [(start, end, "resistor", resistor.units / unit_ohm),
                          (start, "vss", "substrate", resistor.units * end_f),
                          (end, "vss", "substrate", resistor.units * end_f)]
    return found


@dataclass
class Figures:
    """Figures at each point of a sweep: Q against I, each output's gain, each leg's input and each output's common-mode impedance."""

    phase_deg: np.ndarray
    balance_db: np.ndarray
    gain: np.ndarray
    input_ohm: np.ndarray
    common_mode_ohm: np.ndarray


class Network:
    """Nodal admittance of the qaf at one corner over every node but vss, split into conductance, MIM and substrate parts."""

    def __init__(self, parts: dict, passives: Passives):
        found = branches(parts, passives)
        nodes = list(DRIVES)
        for a, b, _, _ in found:
            nodes += [node for node in (a, b) if node not in nodes and node != "vss"]
        self.nodes = nodes
        self.index = {node: position for position, node in enumerate(nodes)}
        self.matrices = {kind: np.zeros((len(nodes), len(nodes))) for kind in ("resistor", "mim", "substrate")}
        for a, b, kind, value in found:
            if not math.isfinite(value) or value < 0 or (value == 0 and kind != "substrate"):
                raise QafError(f"branch {a} to {b} has a {kind} value of {value}")
            matrix = self.matrices[kind]
            for near, far in ((a, b), (b, a)):
                if near == "vss":
                    continue
                matrix[self.index[near], self.index[near]] += value
                if far != "vss":
                    matrix[self.index[near], self.index[far]] -= value

    def solve(self, frequency: float, r_scale, c_scale, load_f, drive: dict, inject: dict) -> tuple:
        """Node voltages and the currents into inp and inn at each point, for given drives and injected currents."""
        r_scale, c_scale, load_f = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, float))
                                                         for value in (r_scale, c_scale, load_f)))
        omega = 2 * math.pi * frequency
        count = len(self.nodes)
        loads = np.zeros((len(load_f), count, count))
        for output in OUTPUTS:
            if output in self.index:
                loads[:, self.index[output], self.index[output]] = load_f
        admittance = (self.matrices["resistor"][None] / r_scale[:, None, None]
                      + 1j * omega * (self.matrices["mim"][None] * c_scale[:, None, None]
                                      + self.matrices["substrate"][None] + loads))

        # Solve the free nodes
        known = len(DRIVES)
        held = np.array([drive[node] for node in DRIVES], complex)
        free = np.zeros(count - known, complex)
        for node, current in inject.items():
            free[self.index[node] - known] = current
        right = free[None] - admittance[:, known:, :known] @ held
        solved = np.linalg.solve(admittance[:, known:, known:], right[..., None])[..., 0]
        voltages = np.concatenate([np.broadcast_to(held, (len(solved), known)), solved], axis=1)
        currents = np.einsum("pij,pj->pi", admittance[:, :known, :], voltages)
        return voltages, currents

    def figures(self, r_scale, c_scale, load_f, common_mode: bool = True) -> Figures:
        """Figures with each leg driven at unit amplitude in antiphase, and the common mode at 2 f0 with the inputs held."""
        missing = [output for output in OUTPUTS if output not in self.index]
        if missing:
            raise QafError(f"the network has no output {', '.join(missing)}")
        column = [self.index[output] for output in OUTPUTS]
        voltages, currents = self.solve(F0_HZ, r_scale, c_scale, load_f, {"inp": 1, "inn": -1}, {})
        outputs = voltages[:, column]
        ratio = (outputs[:, 2] - outputs[:, 3]) / (outputs[:, 0] - outputs[:, 1])

        # Inject common mode at 2 f0
        common = np.full_like(outputs, np.nan)
        for pair in (("ip", "in"), ("qp", "qn")) if common_mode else ():
            held, _ = self.solve(2 * F0_HZ, r_scale, c_scale, load_f, {"inp": 0, "inn": 0}, {node: 1 for node in pair})
            for node in pair:
                common[:, OUTPUTS.index(node)] = held[:, self.index[node]]
        found = Figures(phase_deg=np.degrees(np.angle(ratio)) - 90, balance_db=20 * np.log10(np.abs(ratio)),
                        gain=np.abs(outputs), input_ohm=np.array([1, -1])[None] / currents, common_mode_ohm=common)
        for name, value in found.__dict__.items():
            if not np.all(np.isfinite(value)) and (common_mode or name != "common_mode_ohm"):
                raise QafError(f"the model gave a figure {name} that is not a number")
        return found


def figures(size: QafSize, passives: Passives, r_scale=1.0, c_scale=1.0, load_f=LOADS_F[0] + WIRING_F) -> Figures:
    """Model figures of sizes at one corner over points of extra R and C scale and load, wiring included in the load."""
    return Network(parts_of(size), passives).figures(r_scale, c_scale, load_f)


def section_phase_deg(resistor, capacitor, passives: Passives, frequency: float = F0_HZ) -> float:
    """Phase of section i1 alone and unloaded, b+ against a+ with the legs in antiphase; parts as in branches()."""
    network = Network({"i1": (resistor, capacitor)}, passives)
    # Take the substrate out, which the hand formula -2 atan(omega R C) leaves out
    network.matrices["substrate"][:] = 0
    voltages, _ = network.solve(frequency, 1.0, 1.0, 0.0, {"inp": 1, "inn": -1}, {})
    return float(np.degrees(np.angle(voltages[0, network.index["i1p"]])))


# Judging

def judge(found: Figures) -> list[str]:
    """Targets that the figures miss; none means every target is met."""
    if not isinstance(found, Figures):
        raise QafError(f"judge needs model or bench Figures, not {type(found).__name__}")
    checked = {}
    for name in ("phase_deg", "balance_db", "gain", "input_ohm"):
        value = np.asarray(getattr(found, name))
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise QafError(f"figure {name} is empty or not a number")
        checked[name] = value
    problems = []
    phase = np.abs(checked["phase_deg"]).max()
    if phase > PHASE_LIMIT_DEG:
        problems.append(f"phase error {phase:.3f} deg over the {PHASE_LIMIT_DEG} deg target")
    balance = np.abs(checked["balance_db"]).max()
    if balance > BALANCE_LIMIT_DB:
        problems.append(f"balance {balance:.4f} dB over the {BALANCE_LIMIT_DB} dB target")
    gain = checked["gain"].min()
    if gain < MIN_GAIN:
        problems.append(f"gain {gain:.3f} under the {MIN_GAIN} target")
    input_ohm = np.abs(checked["input_ohm"]).min()
    if input_ohm < MIN_INPUT_OHM:
        problems.append(f"input impedance {input_ohm:.0f} Ohm under the {MIN_INPUT_OHM:.0f} Ohm target")
    return problems


def joined(many: list) -> Figures:
    # Stack figures point by point
    return Figures(*(np.concatenate([getattr(found, field.name) for found in many]) for field in fields(Figures)))


def common_mode_spread(found: Figures) -> float:
    """Largest distance of one output's common-mode impedance from the four's mean, as a share of the mean, over the points."""
    values = np.asarray(found.common_mode_ohm)
    if values.ndim != 2 or values.shape[1] != len(OUTPUTS) or not np.all(np.isfinite(values)):
        raise QafError("common-mode impedance of the four outputs is missing or not a number")
    mean = values.mean(axis=1)
    return float((np.abs(values - mean[:, None]).max(axis=1) / np.abs(mean)).max())


# Model report

TABLE_RC = tuple(round(0.70 + 0.05 * step, 2) for step in range(15))
TABLE_LOADS_F = (LOADS_F[0], sum(LOADS_F) / 2, LOADS_F[1])


class Case(NamedTuple):
    label: str
    r_scale: float
    c_scale: float


def spread_cases() -> list[Case]:
    return [Case(f"RC x{rc:.2f}", math.sqrt(rc), math.sqrt(rc)) for rc in TABLE_RC]


def apart_cases() -> list[Case]:
    return [Case(f"R x{1 + APART:.2f} C x{1 - APART:.2f}", 1 + APART, 1 - APART),
            Case(f"R x{1 - APART:.2f} C x{1 + APART:.2f}", 1 - APART, 1 + APART)]


def point(found: Figures, position: int) -> Figures:
    return Figures(*(np.asarray(getattr(found, field.name))[position:position + 1] for field in fields(Figures)))


def sweep(size: QafSize, passives: Passives, cases: list, loads_f=TABLE_LOADS_F) -> list[tuple[str, float, Figures]]:
    """Model figures of every case at every load, one row each."""
    network = Network(parts_of(size), passives)
    rows = []
    for case in cases:
        found = network.figures(case.r_scale, case.c_scale, np.array(loads_f) + WIRING_F)
        rows += [(case.label, load, point(found, position)) for position, load in enumerate(loads_f)]
    return rows


HEADER = (f"{'case':<20} {'load':>6} {'phase':>8} {'balance':>8} {'gain':>6} {'Zin inp':>8} {'Zin inn':>8}"
          f" {'Zcm ip':>7} {'Zcm in':>7} {'Zcm qp':>7} {'Zcm qn':>7}")
UNITS_LINE = (f"{'':<20} {'fF':>6} {'deg':>8} {'dB':>8} {'':>6} {'Ohm':>8} {'Ohm':>8}"
              f" {'Ohm at 2 f0, magnitude':>31}")


def row_text(label: str, load: float, found: Figures) -> str:
    inputs = np.abs(found.input_ohm[0])
    common = np.abs(found.common_mode_ohm[0])
    return (f"{label:<20} {load * 1e15:>6.1f} {found.phase_deg[0]:>+8.3f} {found.balance_db[0]:>+8.4f}"
            f" {found.gain[0].min():>6.3f} {inputs[0]:>8.0f} {inputs[1]:>8.0f}"
            + "".join(f" {value:>7.0f}" for value in common))


def verdict(problems: list, what: str) -> list[str]:
    if problems:
        return [f"FAIL {what}: {problem}" for problem in problems]
    return [f"pass {what}: phase within {PHASE_LIMIT_DEG} deg, balance within {BALANCE_LIMIT_DB} dB, "
            f"gain at least {MIN_GAIN}, input at least {MIN_INPUT_OHM:.0f} Ohm"]


def summary(rows: list) -> str:
    found = joined([figures_of_row for _, _, figures_of_row in rows])
    return (f"phase {found.phase_deg.min():+.3f} to {found.phase_deg.max():+.3f} deg, balance {found.balance_db.min():+.4f} "
            f"to {found.balance_db.max():+.4f} dB, gain {found.gain.min():.3f} to {found.gain.max():.3f}, input "
            f"{np.abs(found.input_ohm).min():.0f} to {np.abs(found.input_ohm).max():.0f} Ohm, common-mode impedances at 2 f0 within "
            f"{100 * common_mode_spread(found):.0f} % of their complex mean")


def describe(size: QafSize, passives: Passives) -> list[str]:
    """Values, units and areas of every element at the given passives."""
    lines = []
    total_f = mim_um2 = resistor_um2 = 0.0
    for section in SECTIONS:
        resistor, capacitor = size.resistor(section), size.capacitor(section)
        ohm, farad = resistance(resistor, passives), capacitance(capacitor, passives)
        lines.append(f"{section}: R {ohm:8.1f} Ohm = {resistor.units} x {resistor.w} by {resistor.l} um in {resistor.connection}, "
                     f"sigma {resistor_sigma_pct(resistor, passives):.2f} %; C {farad * 1e15:8.2f} fF = {capacitor.units} x "
                     f"{capacitor.w} by {capacitor.l} um in {capacitor.rows} rows; omega0 R C {OMEGA * ohm * farad:.3f}")
        total_f += 2 * farad
        mim_um2 += 2 * capacitor.units * capacitor.w * capacitor.l
        resistor_um2 += 2 * resistor.units * resistor.w * resistor.l
    lines.append(f"all 8 capacitors: {total_f * 1e12:.3f} pF on {mim_um2:.0f} um2 of MIM plate; "
                 f"all 8 resistors: {resistor_um2:.0f} um2 of res_high_po body")
    return lines


def model_report(size: QafSize, kit: str = "sky130", progress=print) -> int:
    """Print the model's table over the RC spread, the R and C apart points and the load range; 1 if a target is missed."""
    nominal = kit_passives(kit=kit)
    for line in describe(size, nominal):
        progress(line, flush=True)
    spread = sweep(size, nominal, spread_cases())
    apart = sweep(size, nominal, apart_cases())
    progress(f"model at tt, 27 C, loads of {LOADS_F[0] * 1e15:.0f} to {LOADS_F[1] * 1e15:.0f} fF plus {WIRING_F * 1e15:.0f} fF of wiring per phase",
             flush=True)
    for line in (HEADER, UNITS_LINE, *(row_text(*row) for row in spread + apart)):
        progress(line, flush=True)
    progress(f"RC spread: {summary(spread)}", flush=True)
    progress(f"R and C apart: {summary(apart)}", flush=True)
    problems = judge(joined([found for _, _, found in spread]))
    for line in verdict(problems, "model over the RC spread and the loads"):
        progress(line, flush=True)
    return 1 if problems else 0


# Design

class Draft(NamedTuple):
    """A resistor or capacitor of the design before its lengths are put on the grid."""

    w: float
    l: float
    units: int
    connection: str = "series"
    rows: int = 2


# A resistor unit of about this R in every section gives every unit about the same length, so that the
# heads, which have no temperature coefficient and a corner of their own, take the same share of each R
UNIT_TARGET_OHM = 4000.0
UNIT_COUNTS = range(2, 9)
DESIGN_RC = np.geomspace(*RC_SPREAD, 11)
DESIGN_LOADS_F = (LOADS_F[0], sum(LOADS_F) / 2, LOADS_F[1])
INPUT_MARGIN = 1.02
GAIN_MARGIN = 0.01
AREA_SLACK = 1.02
GRID_UM = 0.01
GRID_STEPS = (-3, -2, -1, 1, 2, 3)


class Grid:
    """Points the design judges: the RC spread at nominal passives and the kit's five corners, each over the load range."""

    def __init__(self, kit: str = "sky130"):
        nominal = kit_passives(kit=kit)
        scale = np.sqrt(np.repeat(DESIGN_RC, len(DESIGN_LOADS_F)))
        loads = np.tile(DESIGN_LOADS_F, len(DESIGN_RC)) + WIRING_F
        self.cases = [(nominal, scale, scale, loads)]
        for corner in CORNERS:
            passives = kit_passives(corner.process, corner.passives, corner.temp_c, kit)
            self.cases.append((passives, np.ones(len(LOADS_F)), np.ones(len(LOADS_F)), np.array(LOADS_F) + WIRING_F))

    def evaluate(self, parts: dict, with_corners: bool = True) -> tuple:
        """Normalised phase and balance errors at every point, and the least input impedance and gain over the grid."""
        errors, inputs, gains = [], [], []
        for passives, r_scale, c_scale, loads in self.cases if with_corners else self.cases[:1]:
            found = Network(parts, passives).figures(r_scale, c_scale, loads, common_mode=False)
            errors.append(np.concatenate([found.phase_deg / PHASE_LIMIT_DEG, found.balance_db / BALANCE_LIMIT_DB]))
            inputs.append(np.abs(found.input_ohm).min())
            gains.append(found.gain.min())
        return np.concatenate(errors), min(inputs), min(gains)


def worst(grid: Grid, parts: dict, with_corners: bool = True) -> float:
    errors, _, _ = grid.evaluate(parts, with_corners)
    return float(np.abs(errors).max())


def minimax(grid: Grid, parts_of_x, x0: np.ndarray, bounds, input_ohm: float, with_corners: bool = True,
            area=None, limit: float | None = None) -> np.ndarray:
    """Minimise the worst normalised error over the grid with SLSQP, holding the input impedance and the gain;
    given an area function and a limit on the error, minimise the area instead."""
    cache = {}

    def judged(x):
        key = tuple(np.round(x, 12))
        if key not in cache:
            cache.clear()
            cache[key] = grid.evaluate(parts_of_x(x), with_corners)
        return cache[key]

    def held(x):
        _, inputs, gains = judged(x)
        return np.array([inputs / input_ohm - 1, (gains - MIN_GAIN - GAIN_MARGIN) * 10])

    if area is None:
        # Carry the worst error along
        errors, _, _ = judged(x0)
        start = np.append(x0, np.abs(errors).max())
        constraints = [{"type": "ineq", "fun": lambda z: np.concatenate([z[-1] - judged(z[:-1])[0], z[-1] + judged(z[:-1])[0]])},
                       {"type": "ineq", "fun": lambda z: held(z[:-1])}]
        result = minimize(lambda z: z[-1], start, jac=lambda z: np.eye(len(z))[-1], bounds=[*bounds, (0, None)],
                          constraints=constraints, method="SLSQP", options=dict(maxiter=400, ftol=1e-10))
        return result.x[:-1]
    constraints = [{"type": "ineq", "fun": lambda x: np.concatenate([limit - judged(x)[0], limit + judged(x)[0]])},
                   {"type": "ineq", "fun": held}]
    result = minimize(area, x0, bounds=bounds, constraints=constraints, method="SLSQP", options=dict(maxiter=400, ftol=1e-12))
    return result.x


def ideal_stage(grid: Grid, progress=print) -> dict:
    """Ideal R and C of every section, carried from the plan's unloaded point to the full load and input impedance."""
    # Start from the plan
    start = {"i1": 100.0, "i2": 10000.0, "q1": 100.0, "q2": 10000.0}
    x = np.array([math.log(start[s]) for s in SECTIONS] + [math.log(PLAN_OMEGA_TAU[s] / (OMEGA * start[s])) for s in SECTIONS])

    def parts(x):
        return {s: (math.exp(x[i]), math.exp(x[4 + i])) for i, s in enumerate(SECTIONS)}

    # Floor every capacitor
    least = capacitance(Draft(MIN_SIDE, MIN_SIDE, 2), grid.cases[0][0])
    x[4:] = np.maximum(x[4:], math.log(least))
    bounds = [(math.log(20), math.log(1e6))] * 4 + [(math.log(least), math.log(1e-10))] * 4

    # Raise the load, then the input impedance, one step at a time; SLSQP started at the full load and
    # input impedance stalls far from the optimum, which many starts over the whole space all reach this way
    nominal, r_scale, c_scale, loads = grid.cases[0]
    steps = [(0.0, 20), (0.1, 20), (0.3, 20), (1.0, 20), (1.0, 50), (1.0, 100), (1.0, 150), (1.0, 200),
             (1.0, 300), (1.0, 400), (1.0, MIN_INPUT_OHM * INPUT_MARGIN)]
    try:
        for share, input_ohm in steps:
            grid.cases[0] = (nominal, r_scale, c_scale, loads * share)
            x = minimax(grid, parts, x, bounds, input_ohm, with_corners=False)
            progress(f"ideal stage: load x{share:.1f}, input {input_ohm:.0f} Ohm: worst {worst(grid, parts(x), False):.3f} "
                     f"of the targets", flush=True)
    finally:
        grid.cases[0] = (nominal, r_scale, c_scale, loads)
    return parts(x)


def unit_length(ohm: float, passives: Passives) -> float:
    # Invert the linear unit model
    short, _ = unit_resistance(RESISTOR_WIDTH, 1.0, passives)
    long, _ = unit_resistance(RESISTOR_WIDTH, 2.0, passives)
    return max(MIN_LENGTH, 1.0 + (ohm - short) / (long - short))


def resistor_draft(ohm: float, passives: Passives) -> Draft:
    """Units of RESISTOR_WIDTH nearest UNIT_TARGET_OHM each, in series or in parallel, with the length that gives ohm."""
    choices = [(count, "series", ohm / count) for count in UNIT_COUNTS] + \
              [(count, "parallel", ohm * count) for count in UNIT_COUNTS]
    count, connection, unit = min(choices, key=lambda choice: abs(math.log(choice[2] / UNIT_TARGET_OHM)))
    return Draft(RESISTOR_WIDTH, unit_length(unit, passives), count, connection)


def capacitor_draft(farad: float, passives: Passives) -> Draft:
    """The fewest even count of square MIM units in two rows with a side of at most MAX_SIDE."""
    count = 2
    while count * passives.mim_ff_um2 * (MAX_SIDE + passives.mim_dw_um) ** 2 < farad * 1e15:
        count += 2
    side = math.sqrt(farad * 1e15 / count / passives.mim_ff_um2) - passives.mim_dw_um
    side = min(max(side, MIN_SIDE), MAX_SIDE)
    return Draft(side, side, count, rows=2)


def unit_stage(grid: Grid, ideal: dict, progress=print) -> dict:
    """Unit lengths and plate sides of practical arrays over the RC spread and the kit's corners, then the least MIM."""
    nominal = grid.cases[0][0]
    resistors = {s: resistor_draft(ideal[s][0], nominal) for s in SECTIONS}
    capacitors = {s: capacitor_draft(ideal[s][1], nominal) for s in SECTIONS}

    def parts(x):
        found = {}
        for i, s in enumerate(SECTIONS):
            side = math.exp(x[4 + i])
            found[s] = (resistors[s]._replace(l=math.exp(x[i])), capacitors[s]._replace(w=side, l=side))
        return found

    def area(x):
        return sum(capacitors[s].units * (math.exp(x[4 + i]) + nominal.mim_dw_um) ** 2 for i, s in enumerate(SECTIONS)) / 1000

    x = np.array([math.log(resistors[s].l) for s in SECTIONS] + [math.log(capacitors[s].w) for s in SECTIONS])
    bounds = [(math.log(MIN_LENGTH), math.log(400))] * 4 + [(math.log(MIN_SIDE), math.log(MAX_SIDE))] * 4
    progress(f"unit stage: units drawn from the ideal values at {worst(grid, parts(x)):.3f} of the targets", flush=True)
    x = minimax(grid, parts, x, bounds, MIN_INPUT_OHM * INPUT_MARGIN)
    best = worst(grid, parts(x))
    progress(f"unit stage: worst {best:.3f} of the targets over the spread and the corners", flush=True)
    x = minimax(grid, parts, x, bounds, MIN_INPUT_OHM * INPUT_MARGIN, area=area, limit=best * AREA_SLACK)
    progress(f"unit stage: worst {worst(grid, parts(x)):.3f} with the least MIM area", flush=True)
    return parts(x)


def on_grid(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 2)


def grid_stage(grid: Grid, drafts: dict, progress=print) -> QafSize:
    """Put every length on the 10 nm grid, then step single lengths while the worst error falls."""
    sizes = {}
    for s in SECTIONS:
        resistor, capacitor = drafts[s]
        sizes[s] = (ResArraySize(w=resistor.w, l=on_grid(resistor.l), units=resistor.units, connection=resistor.connection),
                    CapArraySize(w=on_grid(capacitor.w), l=on_grid(capacitor.l), units=capacitor.units, rows=capacitor.rows))

    def merit(sizes):
        errors, inputs, gains = grid.evaluate(sizes)
        held = inputs >= MIN_INPUT_OHM and gains >= MIN_GAIN
        return (0 if held else 1, float(np.abs(errors).max()))

    # Step single lengths
    current = merit(sizes)
    progress(f"grid stage: on the grid at {current[1]:.3f} of the targets", flush=True)
    improved = True
    while improved:
        improved = False
        for s in SECTIONS:
            for position, names in ((0, ("l",)), (1, ("w", "l"))):
                for name in names:
                    for step in GRID_STEPS:
                        element = sizes[s][position]
                        try:
                            changed = replace(element, **{name: round(getattr(element, name) + step * GRID_UM, 2)})
                        except ValueError:
                            continue
                        trial = {**sizes, s: tuple(changed if index == position else part for index, part in enumerate(sizes[s]))}
                        found = merit(trial)
                        if found < current:
                            sizes, current, improved = trial, found, True
        progress(f"grid stage: {current[1]:.3f} of the targets", flush=True)
    return QafSize(**{f"{s}_{kind}": sizes[s][index] for s in SECTIONS for index, kind in enumerate(("r", "c"))})


def design(kit: str = "sky130", progress=print) -> QafSize:
    """Size the network from the plan's starting point; deterministic, with no random start."""
    grid = Grid(kit)
    ideal = ideal_stage(grid, progress)
    for s in SECTIONS:
        ohm, farad = ideal[s]
        progress(f"  {s}: {ohm:.0f} Ohm, {farad * 1e15:.1f} fF, omega0 R C {OMEGA * ohm * farad:.3f}", flush=True)
    drafts = unit_stage(grid, ideal, progress)
    return grid_stage(grid, drafts, progress)


def size_text(size: QafSize) -> str:
    """The sizes as the QAF constant of this module."""
    lines = ["QAF = QafSize("]
    for section in SECTIONS:
        r, c = size.resistor(section), size.capacitor(section)
        lines.append(f'    {section}_r=ResArraySize(w={r.w:.2f}, l={r.l:.2f}, units={r.units}, connection="{r.connection}"),')
        lines.append(f"    {section}_c=CapArraySize(w={c.w:.2f}, l={c.l:.2f}, units={c.units}, rows={c.rows}),")
    return "\n".join(lines + [")"])


# ngspice runs

def run_corner(deck: str, netlist_path: Path, corner: Corner, folder: Path, outputs: tuple,
               timeout_s: int = 300) -> tuple[str, dict]:
    """Run a deck at one corner on one thread in its own folder; return the log and the text of each output file."""
    lines = deck.splitlines()
    header = [lines[0], *model_lines(corner.process, "typ" if corner.passives == "nom" else corner.passives), f".temp {corner.temp_c}",
              f".param vdd={corner.vdd}", f".include {Path(netlist_path).resolve()}"]
    folder = Path(tempfile.mkdtemp(prefix=f"{corner.name}_", dir=folder))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text("\n".join(header + lines[1:]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise QafError("ngspice is not installed or not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise QafError(f"ngspice did not finish {corner.name} within {timeout_s} s") from error
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise QafError(f"ngspice failed at {corner.name} (exit {done.returncode}):\n" + "\n".join(log.splitlines()[-8:]))
    texts = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise QafError(f"ngspice wrote no {name} at {corner.name}; see {folder}")
        texts[name] = path.read_text()
    return log, texts


def bench_deck(loads_f=LOADS_F) -> tuple[str, list[str], list[str]]:
    """Bench of ideal sources and loads around qaf copies; return the deck and the vectors of f0.txt and cm.txt."""
    lines = ["* qaf bench: antiphase drive at f0 and common-mode injection at 2 f0"]
    signal, common = [], []
    for load in loads_f:
        tag = f"{load * 1e15:.0f}"
        capacitance_f = f"{(load + WIRING_F) * 1e15:.6g}f"

        # Drive legs in antiphase
        nets = {port: f"{port}_d{tag}" for port in PORTS[:-1]}
        lines += [f"Vp_d{tag} {nets['inp']} 0 dc {COMMON_MODE_V} ac 0.5",
                  f"Vn_d{tag} {nets['inn']} 0 dc {COMMON_MODE_V} ac 0.5 180",
                  f"Xd{tag} {' '.join(nets[port] for port in PORTS[:-1])} 0 qaf"]
        lines += [f"Cl_d{tag}_{port} {nets[port]} 0 {capacitance_f}" for port in OUTPUTS]
        signal += [f"v({nets[port]})" for port in OUTPUTS] + [f"i(vp_d{tag})", f"i(vn_d{tag})"]

        # Inject common mode
        for pair in (("ip", "in"), ("qp", "qn")):
            copy = f"c{pair[0][0]}{tag}"
            nets = {port: f"{port}_{copy}" for port in PORTS[:-1]}
            lines += [f"Vp_{copy} {nets['inp']} 0 dc {COMMON_MODE_V}", f"Vn_{copy} {nets['inn']} 0 dc {COMMON_MODE_V}",
                      f"X{copy} {' '.join(nets[port] for port in PORTS[:-1])} 0 qaf"]
            lines += [f"Cl_{copy}_{port} {nets[port]} 0 {capacitance_f}" for port in OUTPUTS]
            lines += [f"I_{copy}_{port} 0 {nets[port]} dc 0 ac 1" for port in pair]
            common += [f"v({nets[port]})" for port in pair]
    lines += [".control", f"ac lin 1 {F0_HZ:.6g} {F0_HZ:.6g}", "wrdata f0.txt " + " ".join(signal),
              f"ac lin 1 {2 * F0_HZ:.6g} {2 * F0_HZ:.6g}", "wrdata cm.txt " + " ".join(common), ".endc", ".end"]
    return "\n".join(lines) + "\n", signal, common


def read_vectors(text: str, names: list, frequency: float) -> dict:
    """Complex values of wrdata's single line: frequency, real and imaginary part of each vector in turn."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise QafError(f"wrdata gave {len(rows)} lines, not one")
    try:
        numbers = [float(field) for field in rows[0]]
    except ValueError as error:
        raise QafError(f"wrdata line is not numeric: {rows[0][:6]}") from error
    if len(numbers) != 3 * len(names):
        raise QafError(f"wrdata gave {len(numbers)} numbers for {len(names)} vectors")
    values = {}
    for position, name in enumerate(names):
        at, real, imaginary = numbers[3 * position: 3 * position + 3]
        if abs(at / frequency - 1) > 1e-6:
            raise QafError(f"wrdata gave {name} at {at} Hz, not {frequency} Hz")
        values[name] = complex(real, imaginary)
    return values


def bench_figures(texts: dict, signal: list, common: list, loads_f=LOADS_F) -> dict:
    """Figures of each load from the bench's output files, keyed by the load in F."""
    missing = [name for name in ("f0.txt", "cm.txt") if name not in texts]
    if missing:
        raise QafError(f"the bench left no {', '.join(missing)}")
    f0 = read_vectors(texts["f0.txt"], signal, F0_HZ)
    cm = read_vectors(texts["cm.txt"], common, 2 * F0_HZ)
    found = {}
    for load in loads_f:
        tag = f"{load * 1e15:.0f}"
        outputs = np.array([f0[f"v({port}_d{tag})"] for port in OUTPUTS]) / 0.5
        ratio = (outputs[2] - outputs[3]) / (outputs[0] - outputs[1])
        legs = np.array([0.5 / -f0[f"i(vp_d{tag})"], -0.5 / -f0[f"i(vn_d{tag})"]])
        common_mode = np.array([cm[f"v({port}_c{port[0]}{tag})"] for port in OUTPUTS])
        found[load] = Figures(phase_deg=np.array([math.degrees(np.angle(ratio)) - 90]),
                              balance_db=np.array([20 * math.log10(abs(ratio))]), gain=np.abs(outputs)[None],
                              input_ohm=legs[None], common_mode_ohm=common_mode[None])
    return found


# Verification

# Largest gap between ngspice and the model at the same corner; both use the kit's models, so they agree closely
MODEL_AGREEMENT = dict(phase_deg=0.005, balance_db=0.001, relative=1e-3)
PARALLEL_RUNS = 4


def agreement(bench: Figures, model: Figures) -> list[str]:
    """Figures where ngspice and the model part by more than MODEL_AGREEMENT."""
    gaps = []
    phase = float(np.abs(bench.phase_deg - model.phase_deg).max())
    if not phase <= MODEL_AGREEMENT["phase_deg"]:
        gaps.append(f"phase {phase:.4f} deg")
    balance = float(np.abs(bench.balance_db - model.balance_db).max())
    if not balance <= MODEL_AGREEMENT["balance_db"]:
        gaps.append(f"balance {balance:.5f} dB")
    for name in ("gain", "input_ohm", "common_mode_ohm"):
        relative = float((np.abs(getattr(bench, name) - getattr(model, name)) / np.abs(getattr(model, name))).max())
        if not relative <= MODEL_AGREEMENT["relative"]:
            gaps.append(f"{name} {100 * relative:.3f} %")
    return gaps


def verify(size: QafSize, runs: Path, kit: str = "sky130", progress=print) -> int:
    """Run the bench at the five corners with both loads and print the same figures as the model; 1 if a target is missed."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    netlist_path = runs / "qaf.spice"
    netlist_path.write_text(netlist(size))
    deck, signal, common = bench_deck()
    progress(f"wrote {netlist_path}; running {len(CORNERS)} corners, {PARALLEL_RUNS} at a time", flush=True)

    # Run corners in parallel
    def run(corner):
        progress(f"running {corner.name}", flush=True)
        _, texts = run_corner(deck, netlist_path, corner, runs, ("f0.txt", "cm.txt"))
        progress(f"finished {corner.name}", flush=True)
        return bench_figures(texts, signal, common)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = dict(zip(CORNERS, pool.map(run, CORNERS)))

    # Compare with the model
    rows, gaps = [], []
    for corner in CORNERS:
        passives = kit_passives(corner.process, corner.passives, corner.temp_c, kit)
        for load, bench in results[corner].items():
            model = figures(size, passives, 1.0, 1.0, load + WIRING_F)
            rows.append((corner.name, load, bench))
            gaps += [f"{corner.name} at {load * 1e15:.0f} fF: {gap}" for gap in agreement(bench, model)]
    progress(f"ngspice AC at {F0_HZ / 1e6:.0f} MHz and {2 * F0_HZ / 1e6:.0f} MHz, loads plus {WIRING_F * 1e15:.0f} fF of wiring per phase",
             flush=True)
    for line in (HEADER, UNITS_LINE, *(row_text(*row) for row in rows)):
        progress(line, flush=True)
    progress(f"corners: {summary(rows)}", flush=True)
    problems = judge(joined([found for _, _, found in rows]))
    for line in verdict(problems, "ngspice at the five corners and both loads"):
        progress(line, flush=True)
    for gap in gaps:
        progress(f"FAIL model against ngspice: {gap}", flush=True)
    if not gaps:
        progress(f"pass model against ngspice: within {MODEL_AGREEMENT['phase_deg']} deg, {MODEL_AGREEMENT['balance_db']} dB "
                 f"and {100 * MODEL_AGREEMENT['relative']:.1f} % at every corner", flush=True)
    return 1 if problems or gaps else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Figures of the qaf network from the model over the RC spread and the loads; "
                                                 "--verify runs ngspice at the five corners, --design resizes it.")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--verify", action="store_true", help="run the ngspice AC bench at the five corners at both ends of the load range")
    action.add_argument("--design", action="store_true", help="rerun the optimisation from the plan's starting point")
    parser.add_argument("--runs", help="folder for the netlist and the run folders (default: a temporary folder)")
    args = parser.parse_args(argv)
    try:
        if args.design:
            size = design()
            print(size_text(size), flush=True)
            return model_report(size)
        if args.verify:
            if args.runs:
                Path(args.runs).mkdir(parents=True, exist_ok=True)
                return verify(QAF, Path(tempfile.mkdtemp(prefix="qaf_", dir=args.runs)))
            with tempfile.TemporaryDirectory(prefix="qaf_") as folder:
                return verify(QAF, Path(folder))
        return model_report(QAF)
    except (QafError, KitError, spice.RenderError) as error:
        print(f"FAIL qaf: {error}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
