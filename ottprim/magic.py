# Magic Tcl writer

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .kit import magicrc

DEVICES = {
    "nfet_01v8": "sky130::sky130_fd_pr__nfet_01v8",
    "pfet_01v8_lvt": "sky130::sky130_fd_pr__pfet_01v8_lvt",
    "res_high_po_0p35": "sky130::sky130_fd_pr__res_high_po_0p35",
    "res_xhigh_po_0p35": "sky130::sky130_fd_pr__res_xhigh_po_0p35",
    "res_high_po_0p69": "sky130::sky130_fd_pr__res_high_po_0p69",
    "res_high_po_1p41": "sky130::sky130_fd_pr__res_high_po_1p41",
    "res_high_po_2p85": "sky130::sky130_fd_pr__res_high_po_2p85",
    "res_high_po_5p73": "sky130::sky130_fd_pr__res_high_po_5p73",
    "cap_mim_m3_1": "sky130::sky130_fd_pr__cap_mim_m3_1",
    "pnp_05v5_W0p68L0p68": "sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68",
    "pnp_05v5_W3p40L3p40": "sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40",
}

LAYERS = {
    "psd", "psc", "nsd", "nsc", "nwell", "li", "mcon", "m1", "via1", "m2", "via2", "m3",
    "via3", "m4", "poly", "pc", "via4", "m5",
}

# Magic's getcell orientations: N keeps the child, h mirrors x, v mirrors y, 180 does both
ORIENTATIONS = {"N": "0", "h": "h", "v": "v", "180": "180"}

PREAMBLE = """\
# Procedures shared by every cell
proc ottprim_device {name generator cx cy params} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$params
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move $dx $dy
    select clear
}
"""

EPILOGUE = """\
# Check rules and write the views
select top cell
drc check
drc catchup
puts "OTTPRIM DRC [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "OTTPRIM WHY $why [llength $boxes]"
}
puts "OTTPRIM BBOX [box values]"
writeall force
gds write {{gds}}
puts "OTTPRIM DONE"
quit -noprompt
"""


class LayoutError(RuntimeError):
    """Magic failed, or the layout it wrote is not clean."""


@dataclass
class Layout:
    """One cell's Magic script, with geometry in internal units of 5 nm."""

    cell: str
    kit: str = "sky130"
    lines: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    children: list = field(default_factory=list)

    def __post_init__(self):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", self.cell):
            raise LayoutError(f"cell name {self.cell!r} is not a plain identifier")
        magicrc(self.kit)

    def paint(self, layer, x0, y0, x1, y1):
        # Check the layer and the box before writing
        if layer not in LAYERS:
            raise LayoutError(f"layer {layer!r} is not one that ottprim draws")
        for value in (x0, y0, x1, y1):
            if not isinstance(value, int):
                raise LayoutError(f"coordinate {value!r} is not a whole number of 5 nm units")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        self.lines.append(f"box {x0} {y0} {x1} {y1}; paint {layer}")

    def device(self, name, kind, cx, cy, **params):
        # Place a device from the kit's generator, centred at (cx, cy)
        if kind not in DEVICES:
            raise LayoutError(f"device {kind!r} has no generator in ottprim")
        flat = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(f"ottprim_device {name} {DEVICES[kind]} {cx} {cy} {{{flat}}}")

    def label(self, text, layer, x0, y0, x1, y1):
        # Label a port on metal and make it a port
        self.paint(layer, x0, y0, x1, y1)
        index = len(self.ports) + 1
        self.ports.append(text)
        self.lines.append(f"box {x0} {y0} {x1} {y1}; label {text} c {layer}")
        self.lines.append(f"port {text} make {index}")

    def place(self, child: "Layout", name: str, x: int, y: int, orientation: str = "N"):
        """Place a child cell with its origin at (x, y), turned by one of ORIENTATIONS."""
        if orientation not in ORIENTATIONS:
            raise LayoutError(f"orientation {orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LayoutError(f"instance name {name!r} is not a plain identifier")
        for value in (x, y):
            if not isinstance(value, int):
                raise LayoutError(f"coordinate {value!r} is not a whole number of 5 nm units")
        if child.cell == self.cell:
            raise LayoutError(f"cell {self.cell} cannot hold itself")
        known = next((cell for cell in self.children if cell.cell == child.cell), None)
        if known is not None and known is not child:
            raise LayoutError(f"two different layouts are both named {child.cell}")
        if known is None:
            self.children.append(child)
        turn = ORIENTATIONS[orientation]
        self.lines.append(f"box 0 0 0 0; getcell {child.cell} {turn} child 0 0 parent {x} {y}; identify {name}; select clear")

    def cells(self) -> list:
        """Every cell below this one and the cell itself, each once, children first."""
        found = {}
        for child in self.children:
            for cell in child.cells():
                known = found.setdefault(cell.cell, cell)
                if known is not cell:
                    raise LayoutError(f"two different layouts are both named {cell.cell}")
        found.setdefault(self.cell, self)
        return list(found.values())

    def body(self) -> list:
        return [f"load {self.cell} -force", "box 0 0 0 0", *self.lines]

    def script(self, gds: Path) -> str:
        head = ["snap internal", PREAMBLE]
        for cell in self.cells():
            head += cell.body()
        return "\n".join(head) + "\n" + EPILOGUE.replace("{gds}", str(gds))


@dataclass
class BuildResult:
    cell: str
    gds: Path
    drc_count: int
    drc_reasons: list
    bbox: tuple


def run(layout: Layout, build: Path, timeout_s: int = 600) -> BuildResult:
    """Write the cell's Tcl, run Magic on it and read back the rule count and box."""
    # Start from an empty folder, since Magic loads any old view of the cell
    folder = Path(build) / "mag" / layout.cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    gds = (Path(build) / "gds" / f"{layout.cell}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    tcl = folder / f"{layout.cell}.tcl"
    tcl.write_text(layout.script(gds))

    # Run Magic without a display
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(layout.kit)), tcl.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LayoutError("magic is not installed or not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic did not finish {layout.cell} within {timeout_s} s") from error
    (folder / f"{layout.cell}.magic.log").write_text(done.stdout + done.stderr)
    return read_log(layout.cell, done.stdout, done.returncode, gds)


def read_log(cell: str, text: str, returncode: int, gds: Path) -> BuildResult:
    """Read Magic's output; anything short of a finished run is an error."""
    count = re.search(r"^OTTPRIM DRC (\d+)$", text, re.M)
    box = re.search(r"^OTTPRIM BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    if returncode != 0 or "OTTPRIM DONE" not in text or not count or not box:
        tail = "\n".join(text.splitlines()[-15:])
        raise LayoutError(f"magic did not finish cell {cell} (exit {returncode}):\n{tail}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no GDS for cell {cell}")
    reasons = re.findall(r"^OTTPRIM WHY (.*) (\d+)$", text, re.M)
    return BuildResult(cell, gds, int(count[1]), reasons, tuple(int(v) for v in box.groups()))
