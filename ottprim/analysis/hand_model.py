# Hand model of the sub-harmonic mixing half circuit

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from . import dcm, spectrum
from .coefficients import Bias, Device, extract
from .second_run import RunError, run_text

# Plan's half circuit at 50 MHz
F0 = 50e6
TOP = Device(60.0, 0.3, 6)
DOUBLER = Device(120.0, 0.3, 12)
SINK_A = 200e-6
LOAD_OHM = 1600.0
BYPASS_PF = 5.0
VCM = 1.2

# Study settings
SMALL_AMPLITUDE = 0.01
ALPHAS = (0.3, 0.4, 0.5, 0.6)
INJECTION_PHASE = 180.0
SWEEP_AMPLITUDE = 0.1
SWEEP_ALPHA = 0.5
SWEEP_PHASES = tuple(range(0, 360, 30))
OFFSET_HZ = 0.5e6
LIMIT_DB = 3.0
STEP = "20p"
TERMS = ("4wRF", "2wRF+wLO", "2wLO")


@dataclass
class Setup:
    """The operating point and the fitted devices of the half circuit."""

    v_s: float
    v_d: float
    v_out: float
    top: dict
    doubler: dict

    @property
    def triode_ohm(self) -> float:
        # Both doubler devices conduct from s to d
        return 1 / (2 * self.doubler[(0, 1, 0)])


def render(tail: str, analysis: str, amplitude=0.0, alpha=0.0, phase=INJECTION_PHASE, offset=0.0,
           setup: Setup | None = None, start=0.0, length=0.0) -> str:
    # Render the half circuit with the real doubler or the Norton tail
    return spice.render("analysis/half_circuit.sp.j2", tail=tail, analysis=analysis, amplitude=amplitude,
                        f0=F0, flo=2 * F0 + offset, load_ohm=LOAD_OHM, top=TOP, doubler=DOUBLER,
                        bypass_pf=BYPASS_PF, sink=SINK_A, triode_ohm=setup.triode_ohm if setup else 1.0,
                        injection=alpha * SINK_A, injection_phase=phase,
                        d_start=setup.v_d if setup else 0.4, step=STEP,
                        stop=f"{(start + length) * 1e9:.3f}n", start=f"{start * 1e9:.3f}n")


def operating_point() -> tuple:
    """Node voltages of the real half circuit without drive."""
    text, returncode, _ = run_text(render("doubler", "op"), [])
    found = dict(line.split(" = ") for line in text.splitlines() if line.startswith(("v_s =", "v_d =", "v_out =")))
    if returncode != 0 or len(found) != 3:
        raise RunError("the operating point run failed:\n" + "\n".join(text.splitlines()[-6:]))
    return float(found["v_s"]), float(found["v_d"]), float(found["v_out"])


def setup() -> Setup:
    """Find the operating point and fit both devices there."""
    v_s, v_d, v_out = operating_point()
    print(f"operating point: s {v_s:.4f} V, d {v_d:.4f} V, out {v_out:.4f} V", flush=True)
    with ThreadPoolExecutor(2) as pool:
        top = pool.submit(extract, TOP, Bias(VCM - v_s, v_out - v_s, -v_s))
        doubler = pool.submit(extract, DOUBLER, Bias(VCM - v_d, v_s - v_d, -v_d))
        return Setup(v_s, v_d, v_out, top.result(), doubler.result())


def simulate(tail: str, setup: Setup, amplitude: float, alpha=0.0, phase=INJECTION_PHASE, offset=0.0) -> dict:
    """Load current phasors at 4 f0 from a coherent-sampled transient.

    With an offset of the injection frequency the three terms land on three bins, as in the
    thesis's section 3.4.1; without one, the single phasor is the total.
    """
    start = 200e-9
    length = 1 / offset if offset else 20 / F0
    text, returncode, data = run_text(render(tail, "tran", amplitude, alpha, phase, offset, setup, start, length),
                                      [], data="wave.txt")
    if returncode != 0:
        raise RunError(f"ngspice failed on the {tail} transient:\n" + "\n".join(text.splitlines()[-6:]))
    time, values = spectrum.read_wave(data)
    samples = spectrum.window(time, values, start, length)
    frequencies = {"total": 4 * F0} if not offset else dict(zip(TERMS, (4 * F0, 4 * F0 + offset, 4 * F0 + 2 * offset)))
    return {name: spectrum.phasor(samples, round(frequency * length), frequency, start) / LOAD_OHM
            for name, frequency in frequencies.items()}


def circuit(tail: str, setup: Setup, amplitude: float, alpha=0.0, phase=INJECTION_PHASE) -> dcm.Circuit:
    """The half circuit for the direct calculation method, with the devices' power series."""
    elements = [dcm.Element("load", "out", "0", conductance=1 / LOAD_OHM),
                dcm.Element("bypass", "d", "0", capacitance=BYPASS_PF * 1e-12)]
    inputs = [dcm.Input("qp", {(1, 0): amplitude * cmath.exp(1j * math.pi / 2)}),
              dcm.Input("qn", {(1, 0): amplitude * cmath.exp(1j * 3 * math.pi / 2)})]
    top = {powers: value for powers, value in setup.top.items() if sum(powers) >= 1}
    transistors = [dcm.Transistor("top1", "out", "qp", "s", "0", top), dcm.Transistor("top2", "out", "qn", "s", "0", top)]
    injections = []
    if tail == "doubler":
        doubler = {powers: value for powers, value in setup.doubler.items() if sum(powers) >= 1}
        inputs += [dcm.Input("ip", {(1, 0): amplitude}), dcm.Input("in", {(1, 0): -amplitude})]
        transistors += [dcm.Transistor("doubler1", "s", "ip", "d", "0", doubler),
                        dcm.Transistor("doubler2", "s", "in", "d", "0", doubler)]
    else:
        elements.append(dcm.Element("triode", "s", "d", conductance=1 / setup.triode_ohm))
        injections.append(dcm.Injection("lo", "s", "d", {(0, 1): alpha * SINK_A * cmath.exp(1j * math.radians(phase))}))
    return dcm.Circuit(["s", "out", "d"], elements, inputs, injections, transistors)


def predict(tail: str, setup: Setup, amplitude: float, alpha=0.0, phase=INJECTION_PHASE) -> dict:
    """Load current phasors of the three 4 f0 terms and their total, by the power series."""
    network = circuit(tail, setup, amplitude, alpha, phase)
    response = dcm.solve(network, 2 * math.pi * F0, 4 * math.pi * F0)
    terms = dcm.contributions(dcm.conductance_current(network, response, "load"), 4)
    terms["total"] = sum(terms.values())
    return terms


def decibels(first: complex, second: complex) -> float:
    return 20 * math.log10(abs(first) / abs(second))


def alpha_study(model: Setup, workers: int) -> list:
    """Prediction against the test circuit's transient at each alpha."""
    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda alpha: simulate("norton", model, SMALL_AMPLITUDE, alpha), ALPHAS))
    rows = []
    for alpha, run in zip(ALPHAS, runs):
        hand = predict("norton", model, SMALL_AMPLITUDE, alpha)
        rows.append(dict(alpha=alpha, hand=hand, simulated=run["total"], error_db=decibels(hand["total"], run["total"])))
        print(f"alpha {alpha:.1f}: hand {abs(hand['total']) * 1e6:.4f} uA, transient {abs(run['total']) * 1e6:.4f} uA, "
              f"{rows[-1]['error_db']:+.2f} dB", flush=True)
    return rows


def phase_study(model: Setup, workers: int) -> list:
    """The three terms against the injection phase, from transients with an offset injection."""
    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda phase: simulate("norton", model, SWEEP_AMPLITUDE, SWEEP_ALPHA, phase, OFFSET_HZ),
                             SWEEP_PHASES))
    for phase, run in zip(SWEEP_PHASES, runs):
        print(f"phase {phase:3d}: " + ", ".join(f"{name} {abs(run[name]) * 1e6:.3f} uA at "
                                                 f"{math.degrees(cmath.phase(run[name])):+7.1f} deg" for name in TERMS), flush=True)
    return [dict(phase=phase, **run) for phase, run in zip(SWEEP_PHASES, runs)]


def alignment(rows: list) -> dict:
    """Fit each term's dependence on the injection phase and find where the sum peaks.

    In the weakly nonlinear picture 4wRF does not depend on the phase, 2wRF+wLO turns once
    with it and 2wLO twice, so each is a constant times exp(j k phase).
    """
    phases = np.radians([row["phase"] for row in rows])
    fitted = {name: np.mean([row[name] * np.exp(-1j * turns * phase) for row, phase in zip(rows, phases)])
              for name, turns in zip(TERMS, (0, 1, 2))}
    spread = {name: max(abs(row[name]) for row in rows) / min(abs(row[name]) for row in rows) for name in TERMS}
    grid = np.radians(np.arange(0.0, 360.0, 0.25))
    total = np.abs(fitted["4wRF"] + fitted["2wRF+wLO"] * np.exp(1j * grid) + fitted["2wLO"] * np.exp(2j * grid))
    best = float(np.degrees(grid[np.argmax(total)]))
    at_180 = float(total[int(round(180 / 0.25))])
    return dict(fitted=fitted, spread=spread, best_phase=best, best=float(total.max()), at_180=at_180,
                loss_db=20 * math.log10(total.max() / at_180))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the power-series hand model of the half circuit with transients.")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", help="write the study as a Markdown page")
    parser.add_argument("--plot", help="write the polar plot of the phase sweep as a PNG")
    args = parser.parse_args(argv)

    try:
        model = setup()
        rows = alpha_study(model, args.workers)
        print("comparing once with the real half circuit", flush=True)
        real = simulate("doubler", model, SMALL_AMPLITUDE * 2.5)["total"]
        real_hand = predict("doubler", model, SMALL_AMPLITUDE * 2.5)
        print(f"real half at {SMALL_AMPLITUDE * 2.5 * 1e3:.0f} mV: hand {abs(real_hand['total']) * 1e6:.4f} uA, "
              f"transient {abs(real) * 1e6:.4f} uA, {decibels(real_hand['total'], real):+.2f} dB", flush=True)
        print("sweeping the injection phase", flush=True)
        sweep = phase_study(model, args.workers)
        aligned = alignment(sweep)
    except (RunError, spectrum.SpectrumError, dcm.CircuitError, ValueError) as error:
        print(f"FAIL hand model: {error}", flush=True)
        return 1
    print(f"terms align best at an injection phase of {aligned['best_phase']:.1f} deg, "
          f"{aligned['loss_db']:.2f} dB above the sum at 180 deg", flush=True)

    if args.report:
        from .analysis_report import write
        write(Path(args.report), Path(args.plot) if args.plot else None, model, rows, (real, real_hand), sweep, aligned)
        print(f"wrote {args.report}", flush=True)
    worst = max(abs(row["error_db"]) for row in rows)
    within = worst <= LIMIT_DB
    print(("pass" if within else "FAIL") + f" hand model within {worst:.2f} dB of the transient, limit {LIMIT_DB} dB", flush=True)
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
