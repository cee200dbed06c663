# Direct calculation method, order by order

import cmath
import math
import numbers
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

# A signal keeps its orders apart: (order, m, n) -> X, the phasor at m wRF + n wLO in the
# convention of the thesis "A V-band Frequency Quadrupler with Spur Cancellation and Conversion
# Gain Enhancement", section 3.3, eq. 3.4: x(t) = 1/2 sum X[m, n] exp(j (m wRF + n wLO) t), with
# X[-m, -n] = conj(X[m, n]). A cosine a cos(w t + p) is X[1, 0] = a exp(j p), and a DC level
# V is X[0, 0] = 2 V.
Component = tuple[int, int, int]
Signal = dict[Component, complex]

MAX_ORDER = 4
GROUND = "0"
EXCITATIONS = ((1, 0), (0, 1), (-1, 0), (0, -1))
LINEAR = ((1, 0, 0), (0, 1, 0), (0, 0, 1))

# Condition number of Y, rows scaled to a largest entry of 1, above which Y counts as singular
SINGULAR = 1e12


class CircuitError(ValueError):
    """A circuit the solver can't read, or one whose admittance matrix is singular."""


def _check_phasors(owner: str, phasors: dict) -> None:
    # Check keys, values and conjugates
    if not isinstance(phasors, dict) or not phasors:
        raise CircuitError(f"{owner}: phasors must be a non-empty dict such as {{(1, 0): 0.01}}")
    for key, value in phasors.items():
        if key not in EXCITATIONS:
            raise CircuitError(f"{owner}: phasor key {key!r} is not an excitation; "
                               f"use (1, 0) for wRF or (0, 1) for wLO")
        try:
            number = complex(value)
        except (TypeError, ValueError) as error:
            raise CircuitError(f"{owner}: phasor {value!r} at {key} is not a number") from error
        if not cmath.isfinite(number):
            raise CircuitError(f"{owner}: phasor at {key} is {number}")
    for (m, n), value in phasors.items():
        mirror = phasors.get((-m, -n))
        if mirror is not None and not cmath.isclose(complex(mirror), complex(value).conjugate(), rel_tol=1e-12):
            raise CircuitError(f"{owner}: the phasors at {(m, n)} and {(-m, -n)} are not conjugates")


def _check_number(owner: str, label: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CircuitError(f"{owner}: {label} {value!r} is not a finite real number")


@dataclass(frozen=True)
class Element:
    """A conductance in S and a capacitance in F in parallel; positive current flows from start to end."""

    name: str
    start: str
    end: str
    conductance: float = 0.0
    capacitance: float = 0.0

    def __post_init__(self):
        _check_number(f"element {self.name}", "conductance", self.conductance)
        _check_number(f"element {self.name}", "capacitance", self.capacitance)


@dataclass(frozen=True)
class Input:
    """An ideal voltage source to ground, driven at order 1.

    Give the phasors at (1, 0) for wRF and (0, 1) for wLO; the solver adds the conjugates at
    (-1, 0) and (0, -1). A conjugate given as well must agree.
    """

    name: str
    phasors: dict

    def __post_init__(self):
        _check_phasors(f"input {self.name}", self.phasors)


@dataclass(frozen=True)
class Injection:
    """An ideal current of order 1 that flows from start through the source to end.

    It leaves node start and enters node end, like a SPICE current source from start to end.
    The phasors follow the rule of Input.
    """

    name: str
    start: str
    end: str
    phasors: dict

    def __post_init__(self):
        _check_phasors(f"injection {self.name}", self.phasors)


@dataclass(frozen=True)
class Transistor:
    """A MOS transistor whose AC drain current, from drain to source through the device, is

        i_d = sum of K[(a, b, c)] v_gs^a v_ds^b v_bs^c over 1 <= a + b + c <= 4

    (the thesis, section 2.3.5, eq. 2.24). Each coefficient is the partial derivative over
    a! b! c! (eq. 2.21), in A/V^(a+b+c): K[(1, 0, 0)] = g_m, K[(0, 1, 0)] = g_o,
    K[(0, 0, 1)] = g_mb, K[(2, 0, 0)] = K2,gm, K[(1, 1, 0)] = K2,gm&go, K[(2, 1, 0)] = K3,2gm&go.
    Table 2.1 gives 1/6 for K3,gm&gmb&go, but by eq. 2.21 the coefficient of v_gs v_ds v_bs is the
    plain third derivative, and that is what K[(1, 1, 1)] must hold.
    """

    name: str
    drain: str
    gate: str
    source: str
    body: str
    coefficients: dict

    def __post_init__(self):
        owner = f"transistor {self.name}"
        if not isinstance(self.coefficients, dict):
            raise CircuitError(f"{owner}: coefficients must be a dict of (a, b, c) -> A/V^(a+b+c)")

        # Check each power triple
        for powers, value in self.coefficients.items():
            if not (isinstance(powers, tuple) and len(powers) == 3
                    and all(isinstance(power, numbers.Integral) and not isinstance(power, bool) for power in powers)):
                raise CircuitError(f"{owner}: coefficient key {powers!r} is not three integer powers "
                                   f"of (v_gs, v_ds, v_bs)")
            if any(power < 0 for power in powers):
                raise CircuitError(f"{owner}: coefficient key {powers} has a negative power")
            if sum(powers) == 0:
                raise CircuitError(f"{owner}: coefficient key {powers} is the DC current, which the solver "
                                   f"does not need")
            if sum(powers) > MAX_ORDER:
                raise CircuitError(f"{owner}: coefficient key {powers} is of order {sum(powers)}, "
                                   f"above the highest order {MAX_ORDER}")
            _check_number(owner, f"coefficient {powers}", value)


@dataclass
class Circuit:
    """Named nodes with unknown AC voltages ("0" is ground) and the parts between them.

    A part's terminal is a node, a driven input or "0".
    """

    nodes: list[str]
    elements: list[Element] = field(default_factory=list)
    inputs: list[Input] = field(default_factory=list)
    injections: list[Injection] = field(default_factory=list)
    transistors: list[Transistor] = field(default_factory=list)

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse repeated names and any terminal that is not a node, a driven input or '0'."""
        # Check the names
        if not self.nodes:
            raise CircuitError("a circuit needs at least one node")
        for node in self.nodes:
            if not isinstance(node, str) or not node or node == GROUND:
                raise CircuitError(f"node name {node!r} is not a name; ground is '0' and is not listed")
        sources = [source.name for source in self.inputs]
        for label, names in (("node", list(self.nodes) + sources), ("element", [part.name for part in self.elements])):
            repeated = sorted({name for name in names if names.count(name) > 1})
            if repeated:
                raise CircuitError(f"{label} name(s) {', '.join(map(str, repeated))} used twice")
        if GROUND in sources:
            raise CircuitError("an input can't be named '0'")

        # Check every terminal
        terminals = set(self.nodes) | set(sources) | {GROUND}
        parts = [("element", part, ("start", "end")) for part in self.elements]
        parts += [("injection", part, ("start", "end")) for part in self.injections]
        parts += [("transistor", part, ("drain", "gate", "source", "body")) for part in self.transistors]
        for kind, part, roles in parts:
            for role in roles:
                terminal = getattr(part, role)
                if terminal not in terminals:
                    raise CircuitError(f"{kind} {part.name}: {role} {terminal!r} is not a node, "
                                       f"a driven input or '0'")


def multiply(first: Signal, second: Signal, order: int = MAX_ORDER) -> Signal:
    """The product of two signals, truncated at `order`.

    By eq. 3.4 each pair of components gives 1/2 X Y at the sum of their indices and orders.
    """
    product = defaultdict(complex)
    for (first_order, m1, n1), left in first.items():
        for (second_order, m2, n2), right in second.items():
            if first_order + second_order <= order:
                product[(first_order + second_order, m1 + m2, n1 + n2)] += 0.5 * left * right
    return dict(product)


def _subtract(first: Signal, second: Signal) -> Signal:
    difference = defaultdict(complex, first)
    for key, value in second.items():
        difference[key] -= value
    return dict(difference)


def _excitation(phasors: dict) -> Signal:
    # Add the missing conjugates
    signal = {}
    for (m, n), value in phasors.items():
        signal[(1, m, n)] = complex(value)
        signal.setdefault((1, -m, -n), complex(value).conjugate())
    return signal


def _voltage(response: dict, terminal: str) -> Signal:
    if terminal == GROUND:
        return {}
    if terminal not in response:
        raise CircuitError(f"the response holds no signal for {terminal!r}")
    return response[terminal]


def _floating_at_dc(circuit: Circuit) -> list[str]:
    # Join terminals conducting at DC
    parent = {name: name for name in list(circuit.nodes) + [source.name for source in circuit.inputs] + [GROUND]}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    links = [(part.start, part.end) for part in circuit.elements if part.conductance != 0]
    links += [(part.drain, part.source) for part in circuit.transistors
              if any(part.coefficients.get(powers, 0) != 0 for powers in LINEAR)]
    for start, end in links:
        parent[root(start)] = root(end)

    # Keep the unanchored nodes
    anchored = {root(GROUND)} | {root(source.name) for source in circuit.inputs}
    return [node for node in circuit.nodes if root(node) not in anchored]


class _Network:
    """The linearised circuit: G and C with a row for each node's KCL (currents leaving it)
    and a column for each node's and each input's voltage."""

    def __init__(self, circuit: Circuit, w_rf: float, w_lo: float):
        self.circuit = circuit
        self.w_rf, self.w_lo = w_rf, w_lo
        self.size = len(circuit.nodes)
        self.rows = {node: index for index, node in enumerate(circuit.nodes)}
        names = list(circuit.nodes) + [source.name for source in circuit.inputs]
        self.columns = {name: index for index, name in enumerate(names)}
        self.conductance = np.zeros((self.size, len(names)))
        self.capacitance = np.zeros((self.size, len(names)))
        self.checked = set()

        # Stamp the elements
        for element in circuit.elements:
            self.stamp(self.conductance, element.start, element.end, element.start, element.end, element.conductance)
            self.stamp(self.capacitance, element.start, element.end, element.start, element.end, element.capacitance)

        # Stamp g_m, g_o and g_mb
        for transistor in circuit.transistors:
            for powers, control in zip(LINEAR, (transistor.gate, transistor.drain, transistor.body)):
                value = transistor.coefficients.get(powers, 0.0)
                self.stamp(self.conductance, transistor.drain, transistor.source, control, transistor.source, value)

    def stamp(self, matrix, start, end, plus, minus, value):
        """Add a current value (v_plus - v_minus) that flows from start to end."""
        for terminal, sign in ((start, 1), (end, -1)):
            if terminal not in self.rows:
                continue
            row = self.rows[terminal]
            if plus in self.columns:
                matrix[row, self.columns[plus]] += sign * value
            if minus in self.columns:
                matrix[row, self.columns[minus]] -= sign * value

    def inject(self, currents, start, end, value):
        """Add a source's current that flows from start to end."""
        if start in self.rows:
            currents[self.rows[start]] -= value
        if end in self.rows:
            currents[self.rows[end]] += value

    def frequency(self, m, n):
        return m * self.w_rf + n * self.w_lo

    def matrix(self, m, n):
        """Y at the true frequency of (m, n) and the coupling of the inputs' voltages into each node."""
        full = self.conductance + 1j * self.frequency(m, n) * self.capacitance
        return full[:, :self.size], full[:, self.size:]

    def check(self, m, n, admittance):
        # Refuse a singular Y
        frequency = self.frequency(m, n)
        if frequency in self.checked:
            return
        scale = np.abs(admittance).max(axis=1)
        if np.all(scale > 0) and np.linalg.cond(admittance / scale[:, None]) <= SINGULAR:
            self.checked.add(frequency)
            return
        floating = _floating_at_dc(self.circuit) if frequency == 0 else []
        if floating:
            raise CircuitError(
                f"Y at zero frequency, needed for the {component_name(m, n)} component, is singular: "
                f"node(s) {', '.join(floating)} reach ground or a driven input only through capacitors, "
                f"so their DC level is not set; give them a conductance path or solve to order 1 only")
        raise CircuitError(
            f"Y at {frequency:.6g} rad/s, needed for the {component_name(m, n)} component, is singular; "
            f"check that every node has a path to ground or a driven input")

    def solve(self, response, currents, order):
        """Solve Y v = currents for each (m, n) and store the result at `order` in every node's signal.

        Only (m, n) with m > 0, or m = 0 and n >= 0, are solved; the others are their conjugates.
        """
        for (m, n), vector in currents.items():
            if m < 0 or (m == 0 and n < 0) or not np.any(vector):
                continue
            admittance, _ = self.matrix(m, n)
            self.check(m, n, admittance)
            voltages = np.linalg.solve(admittance, vector)
            for node, value in zip(self.circuit.nodes, voltages):
                response[node][(order, m, n)] = complex(value)
                if (m, n) != (0, 0):
                    response[node][(order, -m, -n)] = complex(value).conjugate()


def _nonlinear_current(transistor: Transistor, response: dict, order: int) -> Signal:
    """The part of order `order` of the transistor's current from its terms of order 2 and up.

    The controls hold every response below `order`, so the lower orders mix through the
    second- and third-order coefficients as in the thesis's eq. 3.23 and 3.24.
    """
    # Take the lower-order controls
    source = _voltage(response, transistor.source)
    controls = []
    for terminal in (transistor.gate, transistor.drain, transistor.body):
        difference = _subtract(_voltage(response, terminal), source)
        controls.append({key: value for key, value in difference.items() if key[0] < order})

    # Raise each control's powers
    powers = []
    for control in controls:
        ladder = [None, control]
        for _ in range(2, order + 1):
            ladder.append(multiply(ladder[-1], control, order))
        powers.append(ladder)

    # Sum this order's terms
    current = defaultdict(complex)
    for exponents, coefficient in transistor.coefficients.items():
        if not 2 <= sum(exponents) <= order or coefficient == 0:
            continue
        term = None
        for ladder, exponent in zip(powers, exponents):
            if exponent:
                term = ladder[exponent] if term is None else multiply(term, ladder[exponent], order)
        for key, value in term.items():
            if key[0] == order:
                current[key] += coefficient * value
    return dict(current)


def solve(circuit: Circuit, w_rf: float, w_lo: float, order: int = MAX_ORDER) -> dict[str, Signal]:
    """Every node's signal, order by order up to `order`, and each driven input's own signal.

    w_rf and w_lo are angular frequencies in rad/s. Each component (m, n) is solved with
    Y(j (m w_rf + n w_lo)), so with w_lo = 2 w_rf the components (2, -1) and (-2, 1) are at DC too.
    """
    # Check the request
    circuit.check()
    if isinstance(order, bool) or not isinstance(order, int) or not 1 <= order <= MAX_ORDER:
        raise CircuitError(f"order {order!r} is not an integer from 1 to {MAX_ORDER}")
    for label, value in (("w_rf", w_rf), ("w_lo", w_lo)):
        _check_number("solve", label, value)
    network = _Network(circuit, w_rf, w_lo)

    # Start from the driven inputs
    response = {node: {} for node in circuit.nodes}
    for source in circuit.inputs:
        response[source.name] = _excitation(source.phasors)
    inputs = [source.name for source in circuit.inputs]

    # Collect the first-order sources
    currents = defaultdict(lambda: np.zeros(network.size, complex))
    for m, n in EXCITATIONS:
        driven = np.array([response[name].get((1, m, n), 0j) for name in inputs], complex)
        if np.any(driven):
            _, coupling = network.matrix(m, n)
            currents[(m, n)] -= coupling @ driven
    for injection in circuit.injections:
        for (_, m, n), value in _excitation(injection.phasors).items():
            network.inject(currents[(m, n)], injection.start, injection.end, value)

    # Solve the first order
    network.solve(response, currents, 1)

    # Solve the higher orders
    for level in range(2, order + 1):
        currents = defaultdict(lambda: np.zeros(network.size, complex))
        for transistor in circuit.transistors:
            for (_, m, n), value in _nonlinear_current(transistor, response, level).items():
                network.inject(currents[(m, n)], transistor.drain, transistor.source, value)
        network.solve(response, currents, level)
    return response


def phasor(signal: Signal, m: int, n: int) -> complex:
    """The phasor at (m, n) summed over orders; the DC level of a (0, 0) phasor is half of it."""
    return sum((value for key, value in signal.items() if key[1:] == (m, n)), 0j)


def conductance_current(circuit: Circuit, response: dict, name: str) -> Signal:
    """The current g (v_start - v_end) through element `name`'s conductance, order by order.

    Its capacitor's current is not included.
    """
    found = [element for element in circuit.elements if element.name == name]
    if not found:
        raise CircuitError(f"the circuit has no element {name!r}")
    element = found[0]
    difference = _subtract(_voltage(response, element.start), _voltage(response, element.end))
    return {key: element.conductance * value for key, value in difference.items()}


def component_name(m: int, n: int) -> str:
    """A readable name of m wRF + n wLO, such as '2wRF+wLO', '2wLO' or 'DC'."""
    terms = []
    for count, label in ((m, "wRF"), (n, "wLO")):
        if count == 0:
            continue
        sign = "-" if count < 0 else ("+" if terms else "")
        size = "" if abs(count) == 1 else str(abs(count))
        terms.append(f"{sign}{size}{label}")
    return "".join(terms) or "DC"


def components_at(multiple: int, lo_multiple: int = 2, order: int = MAX_ORDER) -> dict[str, list[Component]]:
    """Every (order, m, n) up to `order` that lands on `multiple` wRF when wLO = lo_multiple wRF.

    The result maps each (m, n), by name, to its components in rising order, larger m first;
    components_at(4) is {'4wRF': [(4, 4, 0)], '2wRF+wLO': [(3, 2, 1)], '2wLO': [(2, 0, 2), (4, 0, 2)]}.
    """
    for label, value in (("multiple", multiple), ("lo_multiple", lo_multiple), ("order", order)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{label} {value!r} is not an integer")
    if not 1 <= order <= MAX_ORDER:
        raise ValueError(f"order {order} is not from 1 to {MAX_ORDER}")

    # Keep the reachable indices
    # An order sums that many excitations at (+-1, 0) and (0, +-1), so |m| + |n| is at most the
    # order and of its parity.
    groups = defaultdict(list)
    for m in range(order, -order - 1, -1):
        for n in range(-order, order + 1):
            if m + lo_multiple * n != multiple:
                continue
            for level in range(1, order + 1):
                reach = abs(m) + abs(n)
                if reach <= level and (level - reach) % 2 == 0:
                    groups[component_name(m, n)].append((level, m, n))
    return dict(groups)


def contributions(signal: Signal, multiple: int, lo_multiple: int = 2) -> dict[str, complex]:
    """The phasor of each (m, n) that lands on `multiple` wRF, summed over its orders.

    Their sum is the signal's whole phasor at that frequency when wLO = lo_multiple wRF.
    """
    return {name: sum((signal.get(component, 0j) for component in components), 0j)
            for name, components in components_at(multiple, lo_multiple).items()}
