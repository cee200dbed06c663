# Junction check of the schematic twin against the extraction

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .wiring import WiringError, read_cards

# Devices whose junctions are compared
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)

# Largest difference between the twin and the extraction, relative to the larger of the two
TOLERANCE = 1e-4

# Value syntax
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)

# Parameters that every MOS card must carry
JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps")


class JunctionError(ValueError):
    """A netlist whose junctions can't be read."""


@dataclass(frozen=True)
class Device:
    """One MOS card with its nets named from the top cell, and its junctions in um2 and um."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float

    @property
    def dummy(self) -> bool:
        return self.drain == self.gate == self.source == self.body


@dataclass
class Row:
    model: str
    net: str
    schematic: tuple
    extracted: tuple

    @property
    def passed(self) -> bool:
        return all(close(first, second) for first, second in zip(self.schematic, self.extracted))


def close(first: float, second: float) -> bool:
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def spice_number(text: str) -> float:
    """A plain SPICE number or one with a scale suffix from t to f."""
    found = VALUE.fullmatch(text)
    if not found:
        raise JunctionError(f"{text!r} is not a number with an optional scale suffix")
    return float(found[1]) * SCALES[found[2].lower()]


def subcircuits(text: str) -> dict:
    """Each subcircuit's ports and cards, by lower-case name."""
    try:
        cards = read_cards(text)
    except WiringError as error:
        raise JunctionError(str(error)) from None
    found, current = {}, None
    for card in cards:
        fields = card.text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise JunctionError(f"{card.where}: a subcircuit opens inside subcircuit {current}")
            if len(fields) < 2:
                raise JunctionError(f"{card.where}: a .subckt card with no name")
            current = fields[1].lower()
            found[current] = ([port.lower() for port in fields[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise JunctionError(f"{card.where}: .ends with no subcircuit open")
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise JunctionError(f"{card.where}: {fields[0]} is not read here; give a netlist of subcircuits only")
        elif keyword.startswith("m"):
            raise JunctionError(f"{card.where}: a MOS card written as M is not read; the kit's devices are X cards")
        elif current is None:
            raise JunctionError(f"{card.where}: a card outside every subcircuit")
        else:
            found[current][1].append(card)
    if current is not None:
        raise JunctionError(f"subcircuit {current} is never closed with .ends")
    return found


def devices(text: str, top: str) -> list:
    """Every MOS device under the top cell, its inner nets named by instance path as Magic names them."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise JunctionError(f"the netlist has no subcircuit {top}")
    ports, _ = cells[top.lower()]
    found = []
    expand(cells, top.lower(), {port: port for port in ports}, "", found, [])
    if not found:
        raise JunctionError(f"subcircuit {top} holds no MOS device")
    return found


def expand(cells: dict, cell: str, nets: dict, prefix: str, found: list, stack: list):
    # Walk one subcircuit, naming its inner nets by the path of instances above it
    if cell in stack:
        raise JunctionError(f"subcircuit {cell} calls itself through {' > '.join(stack)}")
    ports, cards = cells[cell]
    for card in cards:
        fields = card.text.split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if not positional:
            raise JunctionError(f"{card.where}: an X card with no subcircuit: {card.text!r}")
        *pins, target = [field.lower() for field in positional]
        local = [nets.get(pin, prefix + pin) for pin in pins]
        instance = fields[0].lower()

        # Descend into a subcircuit of the netlist
        if target in cells:
            inner_ports = cells[target][0]
            if len(inner_ports) != len(local):
                raise JunctionError(f"{card.where}: {len(local)} nets for subcircuit {target} of {len(inner_ports)} ports")
            expand(cells, target, dict(zip(inner_ports, local)), f"{prefix}{instance}_", found, [*stack, cell])
            continue
        if not MOS.fullmatch(target):
            continue

        # Read one MOS card
        if len(local) != 4:
            raise JunctionError(f"{card.where}: a MOS card needs drain, gate, source and body, found {len(local)} nets")
        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                parameters[key.lower()] = value
        missing = [key for key in JUNCTION_PARAMETERS if key not in parameters]
        if missing:
            raise JunctionError(f"{card.where}: MOS card {fields[0]} has no {', '.join(missing)}")
        try:
            values = [spice_number(parameters[key]) for key in JUNCTION_PARAMETERS]
        except JunctionError as error:
            raise JunctionError(f"{card.where}: {error}") from None
        if any(value < 0 for value in values):
            raise JunctionError(f"{card.where}: MOS card {fields[0]} has a negative junction area or perimeter")
        area_drain, area_source, perimeter_drain, perimeter_source = values
        found.append(Device(prefix + instance, target, *local, area_drain, area_source, perimeter_drain, perimeter_source))


def net_totals(found: list) -> dict:
    """Junction area and perimeter on each net, by device model, dummies left out."""
    totals = {}
    for device in found:
        if device.dummy:
            continue
        for net, area, perimeter in ((device.drain, device.drain_area, device.drain_perimeter),
                                     (device.source, device.source_area, device.source_perimeter)):
            old_area, old_perimeter = totals.get((device.model, net), (0.0, 0.0))
            totals[(device.model, net)] = (old_area + area, old_perimeter + perimeter)
    return totals


def compare(schematic: dict, extracted: dict) -> list:
    """One row for each model and net on either side; a net missing on one side carries zeros there."""
    rows = []
    for key in sorted(set(schematic) | set(extracted)):
        rows.append(Row(*key, schematic.get(key, (0.0, 0.0)), extracted.get(key, (0.0, 0.0))))
    return rows


def table(rows: list) -> str:
    lines = ["| model | net | area, twin | area, extracted | perimeter, twin | perimeter, extracted | result |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.model} | {row.net} | {row.schematic[0]:.4f} | {row.extracted[0]:.4f} | "
                     f"{row.schematic[1]:.4f} | {row.extracted[1]:.4f} | {'pass' if row.passed else 'FAIL'} |")
    return "\n".join(lines)


def check(schematic: Path, extracted: Path, cell: str) -> list:
    """Compare the junctions of one cell's twin with its extraction, net by net."""
    sides = {}
    for side, path in (("twin", schematic), ("extraction", extracted)):
        if not Path(path).is_file():
            raise JunctionError(f"no {side} netlist at {path}")
        print(f"junctions: reading the {side} {path}", flush=True)
        try:
            sides[side] = net_totals(devices(Path(path).read_text(), cell))
        except JunctionError as error:
            raise JunctionError(f"{path}: {error}") from None
    return compare(sides["twin"], sides["extraction"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the twin's drain and source junctions with Magic's, net by net.")
    parser.add_argument("--schematic", required=True, type=Path, help="the rendered twin, build/spice/CELL.spice")
    parser.add_argument("--extracted", required=True, type=Path, help="signoff extract's build/extracted/CELL.spice")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        rows = check(args.schematic, args.extracted, args.cell)
    except JunctionError as error:
        print(f"FAIL junctions {args.cell}: {error}", flush=True)
        return 1
    print(table(rows))
    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(f"FAIL junctions {args.cell}: {row.model} on {row.net}: twin {row.schematic}, extracted {row.extracted}")
    print(f"junctions {args.cell}: {len(rows) - len(failed)} of {len(rows)} nets agree within {TOLERANCE:g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
