# Second method for the hrr figures: ngspice's Fourier analysis

import argparse
import math
import re
import sys
from pathlib import Path

VECTOR = "outd"
HARMONICS = (1, 2, 3, 4)

# The FFT takes ten periods and ngspice's Fourier the last one, interpolated, so they agree within
# a few percent at 4 f0; a spur is compared only where it stands above ngspice's floor
OUTPUT_TOLERANCE = 0.05
SPUR_TOLERANCE_DB = 1.0
SPUR_FLOOR = 0.01


class FourierError(ValueError):
    """A run folder whose logs can't be compared."""


def fourier_table(text: str, vector: str = VECTOR) -> dict:
    """Magnitude in V of each harmonic from ngspice's 'Fourier analysis for VECTOR' table."""
    start = text.find(f"Fourier analysis for {vector}:")
    if start < 0:
        raise FourierError(f"the log holds no Fourier analysis of {vector}")
    found = {}
    for line in text[start:].splitlines()[1:]:
        fields = line.split()
        if found and not fields:
            break
        if not fields or not fields[0].isdigit():
            continue
        try:
            found[int(fields[0])] = abs(float(fields[2]))
        except (IndexError, ValueError) as error:
            raise FourierError(f"an unreadable line in the Fourier table: {line.strip()!r}") from error
    missing = [order for order in (*HARMONICS,) if order not in found]
    if missing:
        raise FourierError(f"the Fourier table has no harmonic {', '.join(map(str, missing))}")
    return found


def figure_blocks(text: str) -> list:
    """The figures that a post script printed, one dict per amplitude, each opened by amplitude_mv."""
    blocks, current = [], None
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise FourierError(f"the post printed {name} = {value!r}, not a number") from error
        if name == "amplitude_mv":
            current = {}
            blocks.append(current)
        if current is None:
            raise FourierError(f"the post printed {name} before any amplitude_mv")
        current[name] = number
    if not blocks:
        raise FourierError("the post printed no figures")
    return blocks


def last_figures(text: str) -> dict:
    """The figures that the post script printed for its last amplitude, which the Fourier window shares."""
    last = max(figure_blocks(text), key=lambda block: block["amplitude_mv"])
    needed = ["out_4f0_mv", "hrr_f0_db", "hrr_2f0_db", "hrr_3f0_db"]
    missing = [name for name in needed if name not in last]
    if missing:
        raise FourierError(f"the post's last amplitude has no {', '.join(missing)}")
    return last


def compare(harmonics: dict, figures: dict) -> list:
    """Problems between ngspice's harmonics and the post's figures; none means they agree."""
    problems = []
    output = harmonics[4] * 1e3
    if output <= 0 or abs(figures["out_4f0_mv"] / output - 1) > OUTPUT_TOLERANCE:
        problems.append(f"4f0 is {figures['out_4f0_mv']:.4g} mV from the FFT and {output:.4g} mV from ngspice's Fourier")
    for order, name in ((1, "hrr_f0_db"), (2, "hrr_2f0_db"), (3, "hrr_3f0_db")):
        if harmonics[order] < SPUR_FLOOR * harmonics[4]:
            continue
        second = 20 * math.log10(harmonics[4] / harmonics[order])
        if abs(figures[name] - second) > SPUR_TOLERANCE_DB:
            problems.append(f"{name} is {figures[name]:.2f} dB from the FFT and {second:.2f} dB from ngspice's Fourier")
    return problems


def check_run(folder: Path) -> tuple:
    """Compare one run folder; returns the number of spurs compared and the problems."""
    folder = Path(folder)
    logs = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            raise FourierError(f"{folder} has no {name}")
        logs[name] = path.read_text(errors="replace")
    harmonics = fourier_table(logs["run.log"])
    figures = last_figures(logs["post.log"])
    compared = sum(harmonics[order] >= SPUR_FLOOR * harmonics[4] for order in (1, 2, 3))
    return compared, compare(harmonics, figures)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Compare the hrr post script's last-amplitude figures with ngspice's Fourier analysis in every run folder.")
    parser.add_argument("--runs", required=True, help="the bench's folder of runs, e.g. build/signoff/quadrupler/spec/hrr")
    args = parser.parse_args(argv)

    folders = sorted(path for path in Path(args.runs).glob("*") if path.is_dir())
    if not folders:
        print(f"FAIL no run folders under {args.runs}", flush=True)
        return 1
    failed = spurs = 0
    for folder in folders:
        try:
            compared, problems = check_run(folder)
        except FourierError as error:
            compared, problems = 0, [str(error)]
        spurs += compared
        for problem in problems:
            print(f"FAIL {folder.name}: {problem}", flush=True)
        failed += bool(problems)
    print(f"{'FAIL' if failed else 'pass'} {len(folders) - failed} of {len(folders)} runs agree with ngspice's Fourier "
          f"at 4f0, and in {spurs} spurs above {SPUR_FLOOR:.0%} of it", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
