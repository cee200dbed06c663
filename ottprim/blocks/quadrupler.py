# Quadrupler sizes and schematic twins

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, fields
from pathlib import Path

from .. import spice
from ..primitives.cap_array import CapArraySize
from ..primitives.mirror import MirrorSize
from ..primitives.nfet_pair import PairSize, PfetPairSize
from ..primitives.res_array import ResArraySize
from . import qaf
from .instances import Instance, render

CELLS = ("qaf", "drive", "quadrupler_core", "quadrupler")


@dataclass(frozen=True)
class CoreSize:
    """The two half circuits, the shared load, the reference leg, the bias mirror and the bypasses."""

    top_pair_a: PairSize
    top_pair_b: PairSize
    doubler_a: PairSize
    doubler_b: PairSize
    load: ResArraySize
    reference: ResArraySize
    bias: MirrorSize
    bypass: CapArraySize


@dataclass(frozen=True)
class DriveSize:
    """The two buffers, their loads, the coupling capacitors, the gate bias resistors, the replica and its buffer."""

    pair_i: PairSize
    pair_q: PairSize
    load: ResArraySize
    coupling: CapArraySize
    bias_resistor: ResArraySize
    bias_bypass: CapArraySize
    replica: ResArraySize
    follower_input: PairSize
    follower_load: PfetPairSize
    follower_tail: ResArraySize


# Top pairs of 240 um and doublers of 120 um per device at L = 0.3 um
# Bias legs of 10 uA units: 120 uA into each d, 80 uA into each buffer tail, 20 uA into the reference
CORE = CoreSize(
    top_pair_a=PairSize(w=30.0, l=0.3, units=4),
    top_pair_b=PairSize(w=30.0, l=0.3, units=4),
    doubler_a=PairSize(w=30.0, l=0.3, units=2),
    doubler_b=PairSize(w=30.0, l=0.3, units=2),
    load=ResArraySize(w=1.41, l=42.0, units=4, connection="parallel"),
    reference=ResArraySize(w=1.41, l=42.0, units=3, connection="series"),
    bias=MirrorSize(w=16.0, l=2.0, ratio=42, iref_ua=10.0, outputs=(12, 12, 8, 8, 2), fingers=1),
    bypass=CapArraySize(w=25.0, l=25.0, units=4, rows=2, dummies=False),
)

DRIVE = DriveSize(
    pair_i=PairSize(w=5.0, l=0.6, units=2),
    pair_q=PairSize(w=5.0, l=0.6, units=2),
    load=ResArraySize(w=2.85, l=50.0, units=2, connection="series"),
    coupling=CapArraySize(w=19.2, l=19.2, units=2, rows=1, dummies=False),
    bias_resistor=ResArraySize(w=1.41, l=46.18, units=2, connection="series"),
    bias_bypass=CapArraySize(w=20.0, l=20.0, units=2, rows=1, dummies=False),
    replica=ResArraySize(w=0.35, l=20.0, units=2, connection="series"),
    follower_input=PairSize(w=4.0, l=1.0, units=2),
    follower_load=PfetPairSize(w=4.0, l=1.0, units=2),
    follower_tail=ResArraySize(w=0.35, l=20.0, units=2, connection="series"),
)


@dataclass(frozen=True)
class QuadruplerSize:
    """The whole block."""

    qaf: qaf.QafSize
    drive: DriveSize
    core: CoreSize


QUADRUPLER = QuadruplerSize(qaf=qaf.QAF, drive=DRIVE, core=CORE)


def part_instances(prefix: str, size) -> list[Instance]:
    # Name one instance per field of a part
    return [Instance(f"{prefix}_{field.name}", getattr(size, field.name)) for field in fields(size)]


def core_netlist(size: CoreSize) -> str:
    """The primitive instances of the core, then the core itself."""
    parts = part_instances("core", size)
    names = {instance.name.removeprefix("core_"): instance.name for instance in parts}
    body = spice.render("quadrupler_core.spice.j2", bypass_units=size.bypass.units, **names)
    return "\n".join(render(instance) for instance in parts) + "\n" + body


def drive_netlist(size: DriveSize) -> str:
    """The primitive instances of the drive, then the drive itself."""
    parts = part_instances("drive", size)
    names = {instance.name.removeprefix("drive_"): instance.name for instance in parts}
    body = spice.render("drive.spice.j2", coupling_units=size.coupling.units,
                        bias_bypass_units=size.bias_bypass.units, **names)
    return "\n".join(render(instance) for instance in parts) + "\n" + body


def netlist(cell: str, size: QuadruplerSize = QUADRUPLER) -> str:
    """The schematic twin of one cell, with every subcircuit that it calls."""
    if cell == "qaf":
        return qaf.netlist(size.qaf)
    if cell == "drive":
        return drive_netlist(size.drive)
    if cell == "quadrupler_core":
        return core_netlist(size.core)
    if cell == "quadrupler":
        top = spice.render("quadrupler.spice.j2")
        return "\n".join([qaf.netlist(size.qaf), drive_netlist(size.drive), core_netlist(size.core), top])
    raise ValueError(f"unknown quadrupler cell {cell!r}; cells are {', '.join(CELLS)}")


def write(cell: str, build: Path, size: QuadruplerSize = QUADRUPLER) -> Path:
    """Write one cell's schematic twin into the build folder."""
    path = Path(build) / "spice" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(cell, size))
    return path


# Instances of each part as the top cell places them
PLACED = {
    "qaf": lambda size: [(instance, 1) for instance in qaf.instances(size.qaf)],
    "drive": lambda size: [(instance, {"load": 4, "coupling": 8, "bias_resistor": 8}.get(instance.name.removeprefix("drive_"), 1))
                           for instance in part_instances("drive", size.drive)],
    "quadrupler_core": lambda size: [(instance, 2 if instance.name == "core_bypass" else 1)
                                     for instance in part_instances("core", size.core)],
}


def extracted(instance: Instance) -> Counter:
    """Devices that Magic extracts from one drawn instance, dummies included: each MOS finger is one.

    A pair has two rows of two-finger units, a mirror two rows of units of one or two fingers,
    and each row ends in a one-finger dummy.
    """
    size = instance.size
    if isinstance(size, PairSize):
        return Counter(mos=4 * size.units + 4)
    if isinstance(size, MirrorSize):
        return Counter(mos=2 * (size.ratio + 1) * size.fingers + 4, resistor=1)
    if isinstance(size, ResArraySize):
        return Counter(resistor=size.units + 2)
    if isinstance(size, CapArraySize):
        if not size.dummies:
            return Counter(capacitor=size.units)
        return Counter(capacitor=(size.columns + 2) * (size.rows + 2) - size.columns * size.rows + size.units)
    raise TypeError(f"no device count for {type(size).__name__}")


def device_count(size: QuadruplerSize = QUADRUPLER) -> dict:
    """Extracted devices of each part of the quadrupler, by kind."""
    found = {}
    for part, placed in PLACED.items():
        total = Counter()
        for instance, copies in placed(size):
            for _ in range(copies):
                total += extracted(instance)
        found[part] = total
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Render the quadrupler's schematic twins, or count the devices that Magic will extract.")
    parser.add_argument("--count", action="store_true", help="print the extracted device count of each part")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.count:
        counts = device_count()
        total = sum(counts.values(), Counter())
        for part, counted in [*counts.items(), ("quadrupler", total)]:
            print(f"{part}: {counted['mos']} MOS fingers, {counted['resistor']} resistors, {counted['capacitor']} MIM units, "
                  f"{sum(counted.values())} devices", flush=True)
        return 0
    for cell in CELLS:
        print(f"netlist {cell}: {write(cell, Path(args.build))}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
