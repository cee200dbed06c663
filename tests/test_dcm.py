# DCM solver against hand values and a time-domain solution

import cmath
import itertools
import math

import numpy as np
import pytest
from scipy.optimize import fsolve

from ottprim.analysis.dcm import (
    Circuit,
    CircuitError,
    Element,
    Injection,
    Input,
    Transistor,
    component_name,
    components_at,
    conductance_current,
    contributions,
    multiply,
    phasor,
    solve,
)

W_RF = 2 * math.pi * 50e6
W_LO = 2 * W_RF

# Single device: gate drive a cos(wt + 0.7), a load to ground at the drain
DRIVE = 0.02 * cmath.exp(0.7j)
GM, GO, LOAD = 2e-3, 1e-9, 1e-3


def orders(signal):
    return sorted({order for (order, _, _), value in signal.items() if value != 0})


def single(extra):
    return Circuit(nodes=["out"],
                   inputs=[Input("gate", {(1, 0): DRIVE})],
                   elements=[Element("load", "out", "0", conductance=LOAD)],
                   transistors=[Transistor("m1", "out", "gate", "0", "0", {(1, 0, 0): GM, (0, 1, 0): GO, **extra})])


def test_product_follows_the_half_convention():
    # cos^2 = 1/2 + 1/2 cos 2wt: X[2] = a^2 / 2 and X[0] = a^2, twice the DC level
    tone = {(1, 1, 0): DRIVE, (1, -1, 0): DRIVE.conjugate()}
    square = multiply(tone, tone)
    print(f"square of a {abs(DRIVE)} V tone: {square}", flush=True)
    assert square[(2, 2, 0)] == pytest.approx(DRIVE ** 2 / 2, rel=1e-12)
    assert square[(2, 0, 0)] == pytest.approx(abs(DRIVE) ** 2, rel=1e-12)
    assert multiply(tone, tone, order=1) == {}


def test_divider_is_linear():
    drive = 0.01 * cmath.exp(0.5j)
    circuit = Circuit(nodes=["mid"],
                      inputs=[Input("vin", {(1, 0): drive})],
                      elements=[Element("top", "vin", "mid", conductance=3e-3),
                                Element("bottom", "mid", "0", conductance=1e-3)])
    response = solve(circuit, W_RF, W_LO)
    print(f"divider: mid at wRF {response['mid'][(1, 1, 0)]:.6f}, orders present {orders(response['mid'])}", flush=True)
    assert response["mid"][(1, 1, 0)] == pytest.approx(0.75 * drive, rel=1e-12)
    assert response["mid"][(1, -1, 0)] == pytest.approx(0.75 * drive.conjugate(), rel=1e-12)
    assert orders(response["mid"]) == [1]
    for m, n in ((0, 0), (2, 0), (3, 0), (4, 0)):
        assert phasor(response["mid"], m, n) == 0


# The drain current leaves out through the device, so G v_out = -i: the load current is minus the device's
QUADRATIC = {(2, 2, 0): DRIVE ** 2 / 2, (2, 0, 0): abs(DRIVE) ** 2}
CUBIC = {(3, 3, 0): DRIVE ** 3 / 4, (3, 1, 0): 3 * abs(DRIVE) ** 2 * DRIVE / 4}
QUARTIC = {(4, 4, 0): DRIVE ** 4 / 8, (4, 2, 0): abs(DRIVE) ** 2 * DRIVE ** 2 / 2, (4, 0, 0): 3 * abs(DRIVE) ** 4 / 4}


@pytest.mark.parametrize("power, coefficient, powers_of_gate", [
    (2, 5e-3, QUADRATIC),
    (3, -4e-2, CUBIC),
    (4, 3e-1, QUARTIC),
])
def test_single_device_by_hand(power, coefficient, powers_of_gate):
    response = solve(single({(power, 0, 0): coefficient}), W_RF, W_LO)
    output = response["out"]
    load = conductance_current(single({}), response, "load")
    print(f"K{power} = {coefficient}: orders present {orders(output)}", flush=True)

    # Check the linear gain
    assert output[(1, 1, 0)] == pytest.approx(-GM * DRIVE / (LOAD + GO), rel=1e-12)

    # Check each harmonic and the DC term of this power
    for key, value in powers_of_gate.items():
        expected = -coefficient * value / (LOAD + GO)
        print(f"  {key}: {output[key]:.4e} V, expected {expected:.4e} V", flush=True)
        assert output[key] == pytest.approx(expected, rel=1e-9)
        assert load[key] == pytest.approx(-coefficient * value * LOAD / (LOAD + GO), rel=1e-9)
    assert orders(output) == [1, power]


def test_dc_term_is_half_the_zero_phasor():
    # v_gs^2 with v_gs = a cos averages a^2 / 2, so the load sees -K2 a^2 / 2 / G of DC
    response = solve(single({(2, 0, 0): 5e-3}), W_RF, W_LO)
    level = phasor(response["out"], 0, 0) / 2
    print(f"DC at out: {level.real * 1e6:.3f} uV", flush=True)
    assert level == pytest.approx(-5e-3 * abs(DRIVE) ** 2 / 2 / (LOAD + GO), rel=1e-9)


def test_capacitor_divider_at_both_frequencies():
    rf, lo = 0.01 * cmath.exp(0.2j), 0.004 * cmath.exp(-0.9j)
    conductance, capacitance = 1e-3, 5e-12
    circuit = Circuit(nodes=["d"],
                      inputs=[Input("vin", {(1, 0): rf, (0, 1): lo})],
                      elements=[Element("series", "vin", "d", conductance=conductance),
                                Element("bypass", "d", "0", capacitance=capacitance)])
    response = solve(circuit, W_RF, W_LO, order=1)
    for (m, n), drive, w in (((1, 0), rf, W_RF), ((0, 1), lo, W_LO)):
        expected = drive * conductance / (conductance + 1j * w * capacitance)
        print(f"RC divider at {component_name(m, n)}: {response['d'][(1, m, n)]:.5f}, expected {expected:.5f}", flush=True)
        assert response["d"][(1, m, n)] == pytest.approx(expected, rel=1e-12)
        assert response["d"][(1, -m, -n)] == pytest.approx(expected.conjugate(), rel=1e-12)


def test_second_order_sees_y_at_the_true_frequency():
    # Two tones on the gate, a capacitive load, and wLO off 2 wRF so every mixing product differs
    rf, lo = 0.01 * cmath.exp(0.2j), 0.004 * cmath.exp(-0.9j)
    w_lo = 2.3 * W_RF
    square = 5e-3
    circuit = Circuit(nodes=["d"],
                      inputs=[Input("gate", {(1, 0): rf, (0, 1): lo})],
                      elements=[Element("load", "d", "0", conductance=LOAD, capacitance=5e-12)],
                      transistors=[Transistor("m1", "d", "gate", "0", "0", {(1, 0, 0): GM, (2, 0, 0): square})])
    response = solve(circuit, W_RF, w_lo, order=2)

    # Take v_gs^2 at each mixing product from the convention
    cases = {(1, 1): rf * lo, (1, -1): rf * lo.conjugate(), (2, 0): rf ** 2 / 2, (0, 2): lo ** 2 / 2,
             (0, 0): abs(rf) ** 2 + abs(lo) ** 2}
    for (m, n), product in cases.items():
        admittance = LOAD + 1j * (m * W_RF + n * w_lo) * 5e-12
        expected = -square * product / admittance
        print(f"{component_name(m, n)}: {response['d'][(2, m, n)]:.4e}, expected {expected:.4e}", flush=True)
        assert response["d"][(2, m, n)] == pytest.approx(expected, rel=1e-9)


# Memoryless test circuit: gate and body driven at wRF, drain into a load, source degenerated and injected at wLO
SEED = 7
OUTPUT, DEGENERATION = 1e-3, 2e-3
SAMPLES = 512


def polynomial():
    # Draw every coefficient up to order 4, each about g_m (2.5 / V)^(order - 1), with a random sign
    generator = np.random.default_rng(SEED)
    table = {}
    for powers in itertools.product(range(5), repeat=3):
        if 1 <= sum(powers) <= 4:
            size = generator.uniform(0.5, 1.5) * generator.choice([-1, 1]) * 2e-3 * 2.5 ** (sum(powers) - 1)
            table[powers] = float(size)
    table.update({(1, 0, 0): 2e-3, (0, 1, 0): 1e-4, (0, 0, 1): 4e-4})
    return table


COEFFICIENTS = polynomial()


def drives(scale, injection):
    return {"gate": scale * 2.5e-3 * cmath.exp(0.4j), "body": scale * 1.5e-3 * cmath.exp(-1.1j),
            "injection": scale * injection * cmath.exp(0.7j)}


def memoryless(scale, injection):
    drive = drives(scale, injection)
    return Circuit(nodes=["out", "s"],
                   inputs=[Input("gate", {(1, 0): drive["gate"]}), Input("body", {(1, 0): drive["body"]})],
                   injections=[Injection("i_lo", "s", "0", {(0, 1): drive["injection"]})],
                   elements=[Element("load", "out", "0", conductance=OUTPUT),
                             Element("degeneration", "s", "0", conductance=DEGENERATION)],
                   transistors=[Transistor("m1", "out", "gate", "s", "body", COEFFICIENTS)])


def drain_current(v_gs, v_ds, v_bs):
    return sum(value * v_gs ** gate_power * v_ds ** drain_power * v_bs ** body_power
               for (gate_power, drain_power, body_power), value in COEFFICIENTS.items())


def time_domain(scale, injection, rf_cycles, lo_cycles):
    """The phasor spectrum of v(out), from the circuit's KCL solved at each sample of one whole window."""
    drive = drives(scale, injection)
    angles = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    output = np.zeros(SAMPLES)
    guess = np.zeros(2)
    for index, angle in enumerate(angles):
        gate = (drive["gate"] * cmath.exp(1j * rf_cycles * angle)).real
        body = (drive["body"] * cmath.exp(1j * rf_cycles * angle)).real
        injected = (drive["injection"] * cmath.exp(1j * lo_cycles * angle)).real

        # Balance KCL at out and s
        def kcl(voltages):
            out, source = voltages
            current = drain_current(gate - source, out - source, body - source)
            return [OUTPUT * out + current, DEGENERATION * source - current + injected]

        solution, _, _, _ = fsolve(kcl, guess, xtol=1e-13, full_output=True)
        assert np.max(np.abs(kcl(solution))) < 1e-18
        output[index], guess = solution[0], solution
    return 2 * np.fft.fft(output) / SAMPLES


def test_every_component_matches_the_time_domain():
    # Offset wLO to 2.1 wRF: with 10 and 21 cycles in the window each (m, n) up to order 4 has its own bin.
    # The circuit has no memory, so only the ratio of the frequencies matters.
    print("solving KCL at 512 samples, wLO = 2.1 wRF", flush=True)
    spectrum = time_domain(1, 5e-6, 10, 21)
    response = solve(memoryless(1, 5e-6), 10.0, 21.0)
    output = response["out"]

    # Hold the highest order of each (m, n) against the bin less the lower orders
    worst = 0.0
    for m in range(0, 5):
        for n in range(-4, 5):
            reach = abs(m) + abs(n)
            if reach > 4 or (m == 0 and n < 0):
                continue
            top = 3 if reach % 2 else 4
            lower = sum((output.get((order, m, n), 0j) for order in range(1, top)), 0j)
            predicted = output[(top, m, n)]
            error = abs(spectrum[(10 * m + 21 * n) % SAMPLES] - lower - predicted) / abs(predicted)
            worst = max(worst, error)
            print(f"  {component_name(m, n):>11} order {top}: {abs(predicted):.3e} V, error {100 * error:.3f} %", flush=True)
            assert error < 0.03, f"{component_name(m, n)} at order {top} is off by {100 * error:.1f} %"
    print(f"worst error {100 * worst:.3f} %", flush=True)


def test_four_f0_sum_matches_and_worsens_with_amplitude():
    # Set wLO = 2 wRF and a weak injection, so the three 4f0 terms are of one size
    errors, sizes = {}, {}
    for scale in (1, 8):
        print(f"solving KCL at 512 samples, wLO = 2 wRF, drive x{scale}", flush=True)
        spectrum = time_domain(scale, 1.5e-7, 10, 20)
        response = solve(memoryless(scale, 1.5e-7), 10.0, 20.0)
        load = conductance_current(memoryless(scale, 1.5e-7), response, "load")
        terms = contributions(load, 4)
        predicted = sum(terms.values())
        simulated = OUTPUT * spectrum[40]
        errors[scale] = abs(simulated - predicted) / abs(simulated)
        sizes[scale] = [abs(value) for value in terms.values()]
        shown = ", ".join(f"{name} {abs(value) * 1e12:.3f} pA" for name, value in terms.items())
        print(f"  4f0 {abs(simulated) * 1e12:.3f} pA simulated, {abs(predicted) * 1e12:.3f} pA predicted ({shown}), "
              f"error {100 * errors[scale]:.3f} %", flush=True)

    # Check no term is negligible
    assert min(sizes[1]) > 0.2 * max(sizes[1])

    # Check the error and its growth
    assert errors[1] < 0.01
    assert 10 * errors[1] < errors[8] < 0.15


def half_circuit(triode_conductance):
    # Top pair at 90 and 270 degrees into out, tail s, the doubler's g_d to d, d bypassed, i_LO from s to d
    drive = 0.01
    return Circuit(nodes=["s", "out", "d"],
                   inputs=[Input("q_plus", {(1, 0): drive * 1j}), Input("q_minus", {(1, 0): -drive * 1j})],
                   injections=[Injection("i_lo", "s", "d", {(0, 1): 4e-6})],
                   elements=[Element("load", "out", "0", conductance=1 / 1600),
                             Element("g_d", "s", "d", conductance=triode_conductance),
                             Element("bypass", "d", "0", capacitance=5e-12)],
                   transistors=[Transistor("top_plus", "out", "q_plus", "s", "0", COEFFICIENTS),
                                Transistor("top_minus", "out", "q_minus", "s", "0", COEFFICIENTS)])


def test_half_circuit_with_a_bypassed_tail():
    response = solve(half_circuit(3e-3), W_RF, W_LO)
    load = conductance_current(half_circuit(3e-3), response, "load")
    terms = contributions(load, 4)
    print("4f0 in the load: " + ", ".join(f"{name} {abs(value) * 1e9:.3f} nA" for name, value in terms.items()), flush=True)
    print(f"DC at d: {phasor(response['d'], 0, 0).real / 2 * 1e6:.3f} uV", flush=True)

    # Check odd multiples cancel
    largest = max(abs(value) for node in ("s", "out", "d") for value in response[node].values())
    for node in ("s", "out", "d"):
        for (order, m, n), value in response[node].items():
            assert m % 2 == 0 or abs(value) < 1e-12 * largest, f"{node} holds {component_name(m, n)} at order {order}"
    assert all(abs(value) > 0 for value in terms.values())
    assert phasor(response["d"], 0, 0) != 0


def test_capacitor_only_node_is_refused_at_dc():
    circuit = half_circuit(0.0)
    print("solving the half circuit without g_d", flush=True)
    assert solve(circuit, W_RF, W_LO, order=1)["d"][(1, 0, 1)] != 0
    with pytest.raises(CircuitError, match=r"zero frequency.*node\(s\) d reach ground .* only through capacitors"):
        solve(circuit, W_RF, W_LO, order=2)


@pytest.mark.parametrize("nodes", [["strong", "weak"], ["weak", "strong"]])
def test_weakly_tied_node_solves_in_either_order(nodes):
    # Rows of very unequal size: Y counts as singular only after each row is scaled by its largest entry
    circuit = Circuit(nodes=nodes,
                      inputs=[Input("vin", {(1, 0): 1.0})],
                      elements=[Element("feed", "vin", "strong", conductance=1e-3),
                                Element("shunt", "strong", "0", conductance=1e-3),
                                Element("leak", "strong", "weak", conductance=1e-16),
                                Element("tie", "weak", "0", conductance=1e-16)])
    response = solve(circuit, W_RF, W_LO, order=1)
    print(f"nodes {nodes}: strong {response['strong'][(1, 1, 0)]:.6f}, weak {response['weak'][(1, 1, 0)]:.6f}", flush=True)
    assert response["strong"][(1, 1, 0)] == pytest.approx(0.5, rel=1e-9)
    assert response["weak"][(1, 1, 0)] == pytest.approx(0.25, rel=1e-9)


def test_components_at_four_f0():
    found = components_at(4)
    print(f"4f0 components: {found}", flush=True)
    assert found == {"4wRF": [(4, 4, 0)], "2wRF+wLO": [(3, 2, 1)], "2wLO": [(2, 0, 2), (4, 0, 2)]}
    assert list(found) == ["4wRF", "2wRF+wLO", "2wLO"]
    assert components_at(4, order=3) == {"2wRF+wLO": [(3, 2, 1)], "2wLO": [(2, 0, 2)]}
    assert components_at(0, order=3) == {"2wRF-wLO": [(3, 2, -1)], "DC": [(2, 0, 0)], "-2wRF+wLO": [(3, -2, 1)]}


@pytest.mark.parametrize("m, n, name", [(4, 0, "4wRF"), (2, 1, "2wRF+wLO"), (0, 2, "2wLO"), (1, -1, "wRF-wLO"),
                                        (-2, 1, "-2wRF+wLO"), (0, 0, "DC"), (0, -1, "-wLO")])
def test_component_names(m, n, name):
    print(f"({m}, {n}) is {component_name(m, n)}", flush=True)
    assert component_name(m, n) == name


def test_phasor_sums_orders():
    signal = {(2, 0, 2): 1 + 2j, (4, 0, 2): 0.5j, (3, 2, 1): 7.0}
    print(f"2wLO over orders 2 and 4: {phasor(signal, 0, 2)}", flush=True)
    assert phasor(signal, 0, 2) == 1 + 2.5j
    assert phasor(signal, 2, 1) == 7.0
    assert phasor(signal, 4, 0) == 0


def test_conductance_current_runs_from_start_to_end():
    circuit = Circuit(nodes=["a"], inputs=[Input("vin", {(1, 0): 1.0})],
                      elements=[Element("forward", "vin", "a", conductance=1e-3),
                                Element("backward", "a", "vin", conductance=1e-3),
                                Element("shunt", "a", "0", conductance=3e-3)])
    response = solve(circuit, W_RF, W_LO, order=1)
    forward = conductance_current(circuit, response, "forward")[(1, 1, 0)]
    backward = conductance_current(circuit, response, "backward")[(1, 1, 0)]
    print(f"forward {forward:.6f} A, backward {backward:.6f} A", flush=True)
    assert forward == pytest.approx(1e-3 * (1 - 0.4), rel=1e-12)
    assert backward == pytest.approx(-forward, rel=1e-12)
    with pytest.raises(CircuitError, match="no element 'missing'"):
        conductance_current(circuit, response, "missing")


def test_injection_leaves_start_and_enters_end():
    circuit = Circuit(nodes=["s", "d"],
                      injections=[Injection("i_lo", "s", "d", {(0, 1): 1e-3})],
                      elements=[Element("rs", "s", "0", conductance=1e-3), Element("rd", "d", "0", conductance=1e-3)])
    response = solve(circuit, W_RF, W_LO, order=1)
    print(f"s {response['s'][(1, 0, 1)]:.3f} V, d {response['d'][(1, 0, 1)]:.3f} V", flush=True)
    assert response["s"][(1, 0, 1)] == pytest.approx(-1.0)
    assert response["d"][(1, 0, 1)] == pytest.approx(1.0)


def unknown_element_node():
    return Circuit(nodes=["a"], elements=[Element("r1", "a", "nowhere", conductance=1e-3)])


def unknown_gate():
    return Circuit(nodes=["a"], transistors=[Transistor("m1", "a", "gx", "0", "0", {(1, 0, 0): 1e-3})])


def unknown_injection_end():
    return Circuit(nodes=["a"], injections=[Injection("i1", "a", "b", {(0, 1): 1e-6})])


@pytest.mark.parametrize("build, message", [
    (unknown_element_node, r"element r1: end 'nowhere' is not a node, a driven input or '0'"),
    (unknown_gate, r"transistor m1: gate 'gx' is not a node"),
    (unknown_injection_end, r"injection i1: end 'b' is not a node"),
    (lambda: Transistor("m1", "a", "g", "0", "0", {(-1, 2, 0): 1e-3}), r"negative power"),
    (lambda: Transistor("m1", "a", "g", "0", "0", {(3, 2, 0): 1e-3}), r"order 5, above the highest order 4"),
    (lambda: Transistor("m1", "a", "g", "0", "0", {(0, 0, 0): 1e-3}), r"DC current"),
    (lambda: Transistor("m1", "a", "g", "0", "0", {(2, 0): 1e-3}), r"not three integer powers"),
    (lambda: Input("vin", {(2, 0): 1.0}), r"not an excitation"),
    (lambda: Input("vin", {(1, 0): 1j, (-1, 0): 1j}), r"not conjugates"),
    (lambda: Element("r1", "a", "0", conductance=float("nan")), r"not a finite real number"),
    (lambda: Circuit(nodes=["a", "a"]), r"node name\(s\) a used twice"),
    (lambda: Circuit(nodes=["0"]), r"ground is '0'"),
    (lambda: Circuit(nodes=[]), r"at least one node"),
])
def test_garbled_circuit_is_refused(build, message):
    with pytest.raises(ValueError, match=message) as refused:
        build()
    print(f"refused: {refused.value}", flush=True)


def test_circuit_changed_after_building_is_checked_again():
    circuit = single({})
    circuit.elements.append(Element("stray", "out", "nowhere", capacitance=1e-15))
    with pytest.raises(CircuitError, match="element stray: end 'nowhere'") as refused:
        solve(circuit, W_RF, W_LO)
    print(f"refused: {refused.value}", flush=True)


@pytest.mark.parametrize("order", [0, 5, 2.0])
def test_order_outside_one_to_four_is_refused(order):
    with pytest.raises(CircuitError, match="is not an integer from 1 to 4"):
        solve(single({}), W_RF, W_LO, order=order)
    print(f"order {order!r} refused", flush=True)


def test_given_conjugate_is_kept():
    circuit = Circuit(nodes=["a"], inputs=[Input("vin", {(-1, 0): 1 - 1j})],
                      elements=[Element("r1", "vin", "a", conductance=1e-3), Element("r2", "a", "0", conductance=1e-3)])
    response = solve(circuit, W_RF, W_LO, order=1)
    print(f"input given at (-1, 0) only: (1, 0) is {response['vin'][(1, 1, 0)]}", flush=True)
    assert response["vin"][(1, 1, 0)] == 1 + 1j
    assert response["a"][(1, 1, 0)] == pytest.approx(0.5 + 0.5j)
