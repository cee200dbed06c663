# Wiring capacitance table

import argparse
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..blocks.drive_layout import COUPLING

# Top cell and its ground net
TOP = "quadrupler"
GROUND = "vss"

# Buffer outputs and the gates each drives
# The top cell places the drive as xdrive, so its output i_p extracts as xdrive_i_p.
DRIVE = "xdrive"
DRIVEN = {f"{DRIVE}_{output}": gates for output, gates in COUPLING.items()}
DRIVER = {gate: buffer for buffer, gates in DRIVEN.items() for gate in gates}

# Nets and their budgets in fF
# A net with a budget of None is listed with its figure and judged only on being present.
GATES = ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn")
BUFFERS = tuple(DRIVEN)
LISTED = ("outp", "outn", "xcore_d_a", "xcore_d_b")
GATE_BUDGET_FF = 70.0
BUFFER_BUDGET_FF = 60.0
BUDGETS_FF = {**dict.fromkeys(GATES, GATE_BUDGET_FF), **dict.fromkeys(BUFFERS, BUFFER_BUDGET_FF), **dict.fromkeys(LISTED)}

# Partners whose capacitance a net leaves out of its wiring
# A gate leaves out its driver and a buffer output its two gates, because that capacitance lies
# across a coupling capacitor and adds to it.
EXCLUDED = {**{gate: (DRIVER[gate],) for gate in GATES}, **DRIVEN, **{name: () for name in LISTED}}

# Twin nets and their largest difference in fF, counted as the budgets count them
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

    @property
    def excluded(self) -> float:
        return sum(self.partners.get(partner, 0.0) for partner in EXCLUDED.get(self.name, ()))

    @property
    def counted(self) -> float:
        return self.total - self.excluded

    def largest(self) -> tuple:
        # Pick the largest partner outside the excluded ones, the earliest name on a tie
        others = {partner: farads for partner, farads in self.partners.items() if partner not in EXCLUDED.get(self.name, ())}
        if not others:
            return None, 0.0
        name = min(others, key=lambda partner: (-others[partner], partner))
        return name, others[name]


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
    """One item for each listed net and each twin pair, on the capacitance each counts."""
    net_items = []
    for name, budget in BUDGETS_FF.items():
        if name not in nets:
            net_items.append(Item(name, False, f"{name}: not in the netlist"))
        elif budget is not None and nets[name].counted / FEMTO > budget:
            net_items.append(Item(name, False, f"{name}: {nets[name].counted / FEMTO:.3f} fF counted is over its {budget:g} fF budget"))
        else:
            net_items.append(Item(name, True))

    twin_items = []
    for first, second in TWINS:
        label = f"{first} and {second}"
        missing = [name for name in (first, second) if name not in nets]
        if missing:
            twin_items.append(Item(label, False, f"{label}: can't compare, {' and '.join(missing)} not in the netlist"))
            continue
        difference = abs(nets[first].counted - nets[second].counted) / FEMTO
        if difference > TWIN_LIMIT_FF:
            twin_items.append(Item(label, False, f"{label}: differ by {difference:.3f} fF, more than {TWIN_LIMIT_FF:g} fF"))
        else:
            twin_items.append(Item(label, True))
    return net_items, twin_items


def femto(farads: float) -> str:
    return f"{farads / FEMTO:.3f}"


def net_table(nets: dict, net_items: list) -> list:
    """The markdown lines of the listed nets' table."""
    lines = ["| net | total (fF) | excluded nets | excluded (fF) | counted (fF) | to ground (fF) | "
             "largest other coupling | coupling (fF) | budget (fF) | status |",
             "|---|---:|---|---:|---:|---:|---|---:|---:|---|"]
    for item in net_items:
        budget = BUDGETS_FF[item.name]
        limit = "none" if budget is None else f"{budget:g}"
        excluded_nets = ", ".join(EXCLUDED[item.name]) or "none"
        if item.name not in nets:
            lines.append(f"| {item.name} | missing | {excluded_nets} | missing | missing | missing | missing | missing | {limit} | FAIL |")
            continue
        net = nets[item.name]
        partner, coupling = net.largest()
        status = "listed" if budget is None else ("pass" if item.passed else "FAIL")
        lines.append(f"| {net.name} | {femto(net.total)} | {excluded_nets} | {femto(net.excluded)} | {femto(net.counted)} | "
                     f"{femto(net.ground)} | {partner or 'none'} | {femto(coupling)} | {limit} | {status} |")
    return lines


def twin_table(nets: dict, twin_items: list) -> list:
    """The markdown lines of the twin pairs' table."""
    lines = ["| twins | counted (fF) | difference (fF) | limit (fF) | status |", "|---|---|---:|---:|---|"]
    for item, (first, second) in zip(twin_items, TWINS):
        if first in nets and second in nets:
            counted = f"{femto(nets[first].counted)}, {femto(nets[second].counted)}"
            difference = femto(abs(nets[first].counted - nets[second].counted))
        else:
            counted = difference = "missing"
        lines.append(f"| {first}, {second} | {counted} | {difference} | {TWIN_LIMIT_FF:g} | {'pass' if item.passed else 'FAIL'} |")
    return lines


def page(command: str, netlist: str, commit: str, tables: tuple, failed: list, count: int) -> str:
    """The table file: the command that wrote it, how the nets are counted, the tables and the verdict."""
    source = f"the layout at commit {commit}" if commit else "a layout of no named commit"
    lines = [f"Generated by `{command}`. Do not edit it by hand.", "",
             f"# {TOP.capitalize()} wiring", "",
             f"This page sums the extracted capacitance on the {TOP}'s core gates and buffer outputs in "
             f"`{netlist}`, which was extracted from {source}. Run `make wiring` to extract the layout again "
             "and regenerate it.", "",
             "A gate's wiring is every capacitance on its net except that to the buffer output that drives it, "
             "which lies across its coupling capacitor and adds to it. A buffer output's wiring is every "
             "capacitance on its net except that to the two gates it drives. The excluded column holds what "
             "was left out and the counted column what is judged. Twins are compared on their counted wiring.", "",
             "## Nets", "", *tables[0], "",
             "## Twins", "", *tables[1], "",
             "## Result", ""]
    if failed:
        lines.append(f"{count - len(failed)} of {count} items pass and {len(failed)} fail.")
        lines += ["", *[f"- {item.problem}" for item in failed]]
    else:
        lines.append(f"All {count} items pass.")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"Sum each listed net's wiring capacitance in an extracted {TOP} netlist "
                                                 "and judge it against its budget and its twin.")
    parser.add_argument("--netlist", required=True, help=f"netlist extracted by Magic with capacitance, e.g. build/extracted/{TOP}.spice")
    parser.add_argument("--table", help="also write the tables to this markdown file")
    parser.add_argument("--commit", help="the commit of the layout that the netlist was extracted from, named in the table file")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "ottprim.checks.wiring", *(sys.argv[1:] if argv is None else argv)])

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
    tables = net_table(nets, net_items), twin_table(nets, twin_items)
    print("\n".join(tables[0] + [""] + tables[1]) + "\n", flush=True)
    items = net_items + twin_items
    failed = [item for item in items if not item.passed]

    # Write the table file
    if args.table:
        Path(args.table).write_text(page(command, args.netlist, args.commit, tables, failed, len(items)))
        print(f"wiring: wrote {args.table}", flush=True)

    # Report failures and the count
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
