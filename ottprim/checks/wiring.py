# Wiring capacitance table

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Top cell and its ground net
TOP = "quadrupler"
GROUND = "vss"

# Nets and their budgets in fF
# A net with a budget of None is listed with its figure and judged only on being present.
GATES = ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn")
BUFFERS = ("xdrive_i_p", "xdrive_i_n", "xdrive_q_p", "xdrive_q_n")
LISTED = ("outp", "outn", "xcore_d_a", "xcore_d_b")
GATE_BUDGET_FF = 50.0
BUFFER_BUDGET_FF = 70.0
BUDGETS_FF = {**dict.fromkeys(GATES, GATE_BUDGET_FF), **dict.fromkeys(BUFFERS, BUFFER_BUDGET_FF), **dict.fromkeys(LISTED)}

# Twin nets and their largest difference in fF
# Outn is the reference for outp, not its twin, so the two are not compared.
TWINS = (("tap", "tan"), ("tbp", "tbn"), ("dap", "dan"), ("dbp", "dbn"),
         ("xdrive_i_p", "xdrive_i_n"), ("xdrive_q_p", "xdrive_q_n"), ("xcore_d_a", "xcore_d_b"))
TWIN_LIMIT_FF = 2.4

# Value syntax
FEMTO = 1e-15
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)


class WiringError(ValueError):
    """A netlist whose wiring capacitance can't be read."""


@dataclass
class Card:
    line: int
    text: str
    last: int

    @property
    def where(self) -> str:
        if self.last > self.line:
            return f"line {self.line} (continued to line {self.last})"
        return f"line {self.line}"


@dataclass
class Net:
    name: str
    ground: float = 0.0
    partners: dict = field(default_factory=dict)

    @property
    def total(self) -> float:
        return self.ground + sum(self.partners.values())

    def largest(self) -> tuple:
        # Pick the largest partner, the earliest name on a tie
        if not self.partners:
            return None, 0.0
        name = min(self.partners, key=lambda partner: (-self.partners[partner], partner))
        return name, self.partners[name]


@dataclass
class Item:
    name: str
    passed: bool
    problem: str = ""


def spice_value(text: str) -> float:
    """Farads from a SPICE value: a plain number or one with the suffix f, p, n, u or m."""
    found = VALUE.fullmatch(text)
    if not found:
        raise WiringError(f"{text!r} is not a number with an optional suffix f, p, n, u or m")
    return float(found[1]) * SCALES[found[2].lower()]


def read_cards(text: str) -> list:
    """The netlist's cards with their line numbers, continuation lines joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # Join a continuation to the card above
        if stripped.startswith("+"):
            if not cards:
                raise WiringError(f"line {number}: a continuation line with no card above it")
            cards[-1].text += " " + stripped[1:].strip()
            cards[-1].last = number
            continue
        cards.append(Card(number, stripped, number))
    return cards


def top_capacitors(cards: list, top: str = TOP) -> list:
    """The top cell's C cards: those in `.subckt top`, or those outside any subcircuit when it has none."""
    scopes, current = {}, None
    for card in cards:
        fields = card.text.split()
        keyword = fields[0].lower()
        if keyword in (".include", ".inc", ".lib"):
            raise WiringError(f"{card.where}: the netlist includes another file; give the whole extracted netlist")
        if keyword == ".subckt":
            if current is not None:
                raise WiringError(f"{card.where}: a subcircuit opens inside subcircuit {current}")
            if len(fields) < 2:
                raise WiringError(f"{card.where}: a .subckt card with no name")
            current = fields[1]
            scopes.setdefault(current, [])
        elif keyword == ".ends":
            if current is None:
                raise WiringError(f"{card.where}: .ends with no subcircuit open")
            current = None
        elif keyword.startswith("c"):
            scopes.setdefault(current, []).append(card)
    if current is not None:
        raise WiringError(f"subcircuit {current} is never closed with .ends")
    if top in scopes:
        return scopes[top]
    return scopes.get(None, [])


def add_capacitor(nets: dict, card: Card):
    # Read one C card into both of its nets
    fields = card.text.split()
    if len(fields) != 4:
        raise WiringError(f"{card.where}: expected 'NAME NET NET VALUE', found {len(fields)} fields: {card.text!r}")
    _, first, second, value = fields
    try:
        farads = spice_value(value)
    except WiringError as error:
        raise WiringError(f"{card.where}: {error}") from None
    if farads < 0:
        raise WiringError(f"{card.where}: a negative capacitance {value}")
    if first == second:
        raise WiringError(f"{card.where}: both ends on net {first}")
    for net, partner in ((first, second), (second, first)):
        entry = nets.setdefault(net, Net(net))
        if partner == GROUND:
            entry.ground += farads
        else:
            entry.partners[partner] = entry.partners.get(partner, 0.0) + farads


def read_nets(path: Path, top: str = TOP) -> tuple:
    """Each net of the top cell with its wiring capacitance in farads, and the number of C cards read."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WiringError(f"{path} is empty")

    # Parse every C card
    # Cards of other cells are read too, so that a garbled line anywhere fails.
    cards = read_cards(text)
    for card in cards:
        if card.text[0] in "cC":
            add_capacitor({}, card)

    # Sum the top cell's cards
    capacitors = top_capacitors(cards, top)
    nets = {}
    for card in capacitors:
        add_capacitor(nets, card)
    if not nets:
        raise WiringError(f"{path} holds no C lines in the top cell {top}; was it extracted with capacitance?")
    if GROUND not in nets:
        raise WiringError(f"{path}: no C line touches the ground net {GROUND}")
    return nets, len(capacitors)


def judge(nets: dict) -> tuple:
    """One item for each listed net and each twin pair."""
    net_items = []
    for name, budget in BUDGETS_FF.items():
        if name not in nets:
            net_items.append(Item(name, False, f"{name}: not in the netlist"))
        elif budget is not None and nets[name].total / FEMTO > budget:
            net_items.append(Item(name, False, f"{name}: {nets[name].total / FEMTO:.3f} fF is over its {budget:g} fF budget"))
        else:
            net_items.append(Item(name, True))

    twin_items = []
    for first, second in TWINS:
        label = f"{first} and {second}"
        missing = [name for name in (first, second) if name not in nets]
        if missing:
            twin_items.append(Item(label, False, f"{label}: can't compare, {' and '.join(missing)} not in the netlist"))
            continue
        difference = abs(nets[first].total - nets[second].total) / FEMTO
        if difference > TWIN_LIMIT_FF:
            twin_items.append(Item(label, False, f"{label}: differ by {difference:.3f} fF, more than {TWIN_LIMIT_FF:g} fF"))
        else:
            twin_items.append(Item(label, True))
    return net_items, twin_items


def table(nets: dict, net_items: list, twin_items: list) -> str:
    """Markdown tables of the listed nets and the twin pairs."""
    lines = ["| net | total (fF) | to ground (fF) | largest coupling | coupling (fF) | budget (fF) | status |",
             "|---|---:|---:|---|---:|---:|---|"]
    for item in net_items:
        budget = BUDGETS_FF[item.name]
        limit = "none" if budget is None else f"{budget:g}"
        if item.name not in nets:
            lines.append(f"| {item.name} | missing | missing | missing | missing | {limit} | FAIL |")
            continue
        net = nets[item.name]
        partner, coupling = net.largest()
        status = "listed" if budget is None else ("pass" if item.passed else "FAIL")
        lines.append(f"| {net.name} | {net.total / FEMTO:.3f} | {net.ground / FEMTO:.3f} | {partner or 'none'} | "
                     f"{coupling / FEMTO:.3f} | {limit} | {status} |")

    lines += ["", "| twins | difference (fF) | limit (fF) | status |", "|---|---:|---:|---|"]
    for item, (first, second) in zip(twin_items, TWINS):
        if first in nets and second in nets:
            difference = f"{abs(nets[first].total - nets[second].total) / FEMTO:.3f}"
        else:
            difference = "missing"
        lines.append(f"| {first}, {second} | {difference} | {TWIN_LIMIT_FF:g} | {'pass' if item.passed else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"Sum each listed net's wiring capacitance in an extracted {TOP} netlist "
                                                 "and judge it against its budget and its twin.")
    parser.add_argument("--netlist", required=True, help=f"netlist extracted by Magic with capacitance, e.g. build/signoff/{TOP}/netlists/{TOP}.spice")
    parser.add_argument("--table", help="also write the markdown table to this file")
    args = parser.parse_args(argv)

    # Read the netlist
    print(f"wiring: reading {args.netlist}", flush=True)
    try:
        nets, count = read_nets(Path(args.netlist))
    except WiringError as error:
        print(f"FAIL {error}", flush=True)
        return 1
    print(f"wiring: {count} wiring capacitors on {len(nets)} nets of {TOP}", flush=True)

    # Judge the nets and twins
    print(f"wiring: judging {len(BUDGETS_FF)} nets and {len(TWINS)} twin pairs", flush=True)
    net_items, twin_items = judge(nets)
    text = table(nets, net_items, twin_items)
    print(text, flush=True)

    # Write the table
    if args.table:
        heading = f"Generated by `python3 -m ottprim.checks.wiring` from `{args.netlist}`.\n\n"
        Path(args.table).write_text(heading + text)
        print(f"wiring: wrote {args.table}", flush=True)

    # Report failures and the count
    items = net_items + twin_items
    failed = [item for item in items if not item.passed]
    for item in failed:
        print(f"FAIL {item.problem}", flush=True)
    passed = len(items) - len(failed)
    if failed:
        print(f"FAIL {passed} of {len(items)} items pass, {len(failed)} fail", flush=True)
        return 1
    print(f"pass {passed} of {len(items)} items", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
