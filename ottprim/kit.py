# Process kit lookup

import os
from pathlib import Path

KITS = {"sky130": "sky130A"}
UNIT_UM = 0.005


class KitError(ValueError):
    """A process kit that is not known or not installed."""


def kit_root(kit: str = "sky130") -> Path:
    # Resolve the kit folder under PDK_ROOT
    if kit not in KITS:
        raise KitError(f"unknown process kit {kit!r}; ottprim knows {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the process kit cannot be found")
    path = Path(root) / KITS[kit]
    if not path.is_dir():
        raise KitError(f"process kit {kit!r} is not installed at {path}")
    return path


def magicrc(kit: str = "sky130") -> Path:
    # Find the kit's Magic start-up file
    name = KITS.get(kit, kit)
    path = kit_root(kit) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"process kit {kit!r} has no Magic start-up file at {path}")
    return path


def units(um: float) -> int:
    """Convert micrometres to Magic internal units of 5 nm, refusing off-grid values."""
    value = round(um / UNIT_UM)
    if abs(value * UNIT_UM - um) > 1e-6:
        raise ValueError(f"{um} um is not on the 5 nm grid")
    return value
