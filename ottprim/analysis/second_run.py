# Second simulation on the schematic

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

from ..kit import kit_root, model_lines
from .values import row_values

TOLERANCE = 1.5


class RunError(RuntimeError):
    """A deck that did not run, or a figure that is missing or not a number."""


def run_text(deck: str, netlists: list, process: str = "tt", vdd: float = 1.8, temp: float = 27,
             timeout_s: int = 300, data: str | None = None, seed: int = 1, passives: str = "typ") -> tuple:
    """Run deck text after a header of the kit's models; return the log, the exit code and a data file's text."""
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise RunError(f"no netlist at {netlist}")
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = deck.splitlines()
    if passives == "typ":
        models = [f".lib {library} {process}"]
    else:
        models = model_lines(process.removesuffix("_mm"), passives, mismatch=process.endswith("_mm"))
    header = [lines[0], *models, f".temp {temp}", f".param vdd={vdd}", f".option seed={seed}"]
    header += [f".include {Path(netlist).resolve()}" for netlist in netlists]

    # Run ngspice on one thread in its own folder
    with tempfile.TemporaryDirectory(prefix="ottprim_run_") as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        path = Path(folder) / "deck.sp"
        path.write_text("\n".join(header + lines[1:]) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout_s, stdin=subprocess.DEVNULL)
        except FileNotFoundError as error:
            raise RunError("ngspice is not installed or not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise RunError(f"ngspice did not finish within {timeout_s} s") from error
        written = Path(folder) / data if data else None
        content = written.read_text() if written and written.is_file() else None
    return done.stdout + done.stderr, done.returncode, content


def signoff_value(values: Path, row: str, where: str) -> float:
    """One value of a row from signoff's values table."""
    found = [value for place, value in row_values(values, row, RunError) if place.startswith(where)]
    if len(found) != 1:
        raise RunError(f"{values}: row {row} has {len(found)} values at {where}, not one")
    return found[0]


def agree(first: float, second: float, tolerance: float = TOLERANCE) -> bool:
    # Hold two positive figures within a ratio either way
    if first <= 0 or second <= 0:
        return False
    return max(first, second) / min(first, second) <= tolerance


MIRROR_SWEEP = """* mirror sweep for the second run
Xdut iref out 0 mirror
Vdd vdd 0 dc {vdd}
Iref vdd iref dc {iref}
Vout out 0 dc 0.8
.control
dc Vout 0.35 1.2 0.01
wrdata sweep.txt -i(vout)
.endc
.end
"""


def mirror_sweep(netlist: Path, iref: float) -> list:
    """Output current against output voltage of the mirror, from ngspice's raw numbers."""
    text, returncode, data = run_text(MIRROR_SWEEP.replace("{iref}", repr(iref)), [netlist], data="sweep.txt")
    if returncode != 0 or data is None:
        raise RunError(f"ngspice failed on the mirror sweep (exit {returncode}):\n" + "\n".join(text.splitlines()[-8:]))
    try:
        points = [(float(fields[0]), float(fields[1])) for fields in (line.split() for line in data.splitlines()) if fields]
    except (ValueError, IndexError) as error:
        raise RunError(f"the mirror sweep has an unreadable line ({error})") from error
    if len(points) < 10:
        raise RunError(f"the mirror sweep has {len(points)} points")
    return points


def copy_error(points: list, iref: float, ratio: int) -> float:
    # Take the worst deviation from the ideal copy, in percent
    return max(abs(current / (ratio * iref) - 1) for _, current in points) * 100


def compare_mirror(points: list, iref: float, ratio: int, extracted_error: float) -> list:
    """Problems between the schematic sweep and the extracted copy error; none means they agree."""
    problems = []
    if points[-1][1] <= points[0][1]:
        problems.append("the schematic's output current falls as the output rises, the wrong sense for a sink")
    error = copy_error(points, iref, ratio)
    if not agree(error, extracted_error):
        problems.append(f"copy error {error:.4g} % on the schematic against {extracted_error:.4g} % extracted, "
                        f"more than {TOLERANCE} times apart")
    return problems


def main(argv=None) -> int:
    from ..library import MIRROR
    parser = argparse.ArgumentParser(description="Sweep the mirror's schematic at tt and compare its copy error with signoff's extracted figure.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv")
    parser.add_argument("--report", help="write the comparison as a Markdown page")
    args = parser.parse_args(argv)

    iref = MIRROR.iref_ua * 1e-6
    try:
        print("sweeping the mirror schematic at tt", flush=True)
        points = mirror_sweep(Path(args.build) / "spice" / "mirror.spice", iref)
        extracted = signoff_value(Path(args.values), "mirror_copy", "tt")
    except RunError as error:
        print(f"FAIL mirror second run: {error}", flush=True)
        return 1
    print(f"schematic: copy error {copy_error(points, iref, MIRROR.ratio):.4f} %, {points[0][1] * 1e6:.3f} uA at "
          f"{points[0][0]:.2f} V, {points[-1][1] * 1e6:.3f} uA at {points[-1][0]:.2f} V; extracted: {extracted:.4f} %", flush=True)
    problems = compare_mirror(points, iref, MIRROR.ratio, extracted)
    if args.report:
        Path(args.report).write_text(page(points, iref, MIRROR, extracted, args.values, problems))
        print(f"wrote {args.report}", flush=True)
    for problem in problems:
        print(f"FAIL {problem}", flush=True)
    print("pass mirror copy error agrees with the extracted run" if not problems else "FAIL mirror second run", flush=True)
    return 1 if problems else 0


def page(points, iref, size, extracted, values, problems) -> str:
    error = copy_error(points, iref, size.ratio)
    verdict = "agree" if not problems else "do not agree: " + "; ".join(problems)
    return f"""# Mirror copy error against a second simulation

This page is generated by `python3 -m ottprim.analysis.second_run --report doc/mirror_copy.md`.
It compares the extracted figure of `signoff run signoff/primitives.toml` ({values}, row
mirror_copy at tt) with an independent sweep of the schematic twin at tt, whose copy error
is computed here from ngspice's raw output. Do not edit it by hand.

The reference `mirror` copies {size.iref_ua} uA at a ratio of {size.ratio}, so its ideal output
is {size.ratio * size.iref_ua:.0f} uA.

| run | output at {points[0][0]:.2f} V | output at {points[-1][0]:.2f} V | copy error |
|---|---|---|---|
| schematic sweep | {points[0][1] * 1e6:.3f} uA | {points[-1][1] * 1e6:.3f} uA | {error:.4f} % |
| extracted, signoff |  |  | {extracted:.4f} % |

The two {verdict}. The check asks that the output current rises with the output
voltage, as a sink's must, and that the two copy errors lie within {TOLERANCE} times of each
other, which catches a factor of 2 in either figure. The extracted netlist carries
wiring capacitance only, so its DC figure is expected to equal the schematic's.
"""


if __name__ == "__main__":
    sys.exit(main())
