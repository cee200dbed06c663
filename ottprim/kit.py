# Process kit lookup

import os
import re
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



PASSIVE_INCLUDES = ("res_nom", "cap_nom", "res_typical__cap_typical")


def model_lines(process: str, passives: str = "typ", mismatch: bool = False, kit: str = "sky130") -> list[str]:
    """Model cards of one corner: the kit's section for the process, with its passives moved to low or high.

    The kit pairs its passive corners with typical transistors only, so the includes of the
    section are written out here with res_nom, cap_nom and res_typical__cap_typical swapped,
    as sign-off does. Every swap must happen and every included file must exist.
    """
    if passives not in ("typ", "low", "high"):
        raise KitError(f"passive corner {passives!r} is none of typ, low and high")
    library = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"no model library at {library}")
    name = process + ("_mm" if mismatch else "")
    section = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl\s+{re.escape(name)}\b",
                        library.read_text(), re.M | re.S)
    if not section:
        raise KitError(f"{library} has no .lib section {name}")
    lines, swapped = [], set()
    for line in section[1].splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if not found:
            if line.strip():
                lines.append(line)
            continue

        # Swap the passive includes
        include = found[1].strip("\"'")
        if passives != "typ":
            for old in PASSIVE_INCLUDES:
                if old in Path(include).name:
                    include = include.replace(old, old.replace("nom", passives).replace("typical", passives))
                    swapped.add(old)
                    break
        path = library.parent / include
        if not path.is_file():
            raise KitError(f"{library} section {name}: no included file {path}")
        lines.append(f".include {path}")
    missing = set(PASSIVE_INCLUDES) - swapped
    if passives != "typ" and missing:
        raise KitError(f"{library} section {name} has no include of {', '.join(sorted(missing))} to swap")
    return lines
