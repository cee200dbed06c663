# Gain over direct generation

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .hrr import amplitude_windows, ratio_db
from .spectrum import SpectrumError, phasor, read_columns

COLUMNS = ("normal", "direct", "idd_normal", "idd_direct", "amp")

FIGURES = ("amplitude_mv", "out_4f0_mv", "direct_4f0_mv", "gain_4f0_db", "idd_normal_ua", "idd_direct_ua",
           "dc_mismatch_pct")

# The two chains must draw the same DC current, so that the comparison is a fair one
DC_LIMIT_PCT = 2.0


class DirectError(ValueError):
    """A data file that the figures can't be taken from, or chains that are not at equal current."""


def segment_figures(table: dict, window, f0: float, periods: int, amplitude: float) -> dict:
    """The figures of one window, which holds `periods` whole periods of f0."""
    def fourth(name):
        return abs(phasor(window.take(table[name]), 4 * periods, 4 * f0, window.start))

    # Check the chains' currents
    currents = {name: float(np.mean(window.take(table[f"idd_{name}"]))) for name in ("normal", "direct")}
    for name, current in currents.items():
        if not current > 0:
            raise DirectError(f"the mean of idd_{name} is {current * 1e6:.4g} uA, not positive; "
                              "the deck must write the current into each chain")
    mismatch = 200 * (currents["direct"] - currents["normal"]) / (currents["direct"] + currents["normal"])
    if abs(mismatch) > DC_LIMIT_PCT:
        raise DirectError(f"at {amplitude * 1e3:g} mV the chains draw {currents['normal'] * 1e6:.2f} and "
                          f"{currents['direct'] * 1e6:.2f} uA, {mismatch:+.2f} % apart, more than {DC_LIMIT_PCT} %")

    # Compare the 4f0 of the two chains
    normal, direct = fourth("normal"), fourth("direct")
    if direct == 0:
        raise DirectError(f"at {amplitude * 1e3:g} mV the direct chain gives no 4f0, so the gain is unbounded")
    return dict(amplitude_mv=amplitude * 1e3, out_4f0_mv=normal * 1e3, direct_4f0_mv=direct * 1e3,
                gain_4f0_db=ratio_db(normal, direct), idd_normal_ua=currents["normal"] * 1e6,
                idd_direct_ua=currents["direct"] * 1e6, dc_mismatch_pct=mismatch)


def figures(table: dict, f0: float = 50e6, periods: int = 5, settle: float = 400e-9, resettle: float = 150e-9,
            log=None) -> list:
    """The figures of every amplitude segment, in amplitude order, windows placed as in the hrr bench."""
    results = [segment_figures(table, window, f0, periods, amplitude)
               for amplitude, window in amplitude_windows(table, f0, periods, settle, resettle, DirectError, log, "direct")]
    return sorted(results, key=lambda result: result["amplitude_mv"])


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"direct: {message}\n")


def main(argv=None) -> int:
    parser = Parser(prog="python3 -m ottprim.analysis.direct",
                    description="Print the 4f0 of the normal core, of the core with its doubler signal path opened, "
                                "and their ratio, once per input amplitude, from the direct bench's data.")
    parser.add_argument("--data", help="the bench's data file, $SIGNOFF_DIR/direct.txt by default")
    parser.add_argument("--f0", type=float, default=50e6, help="input frequency in Hz")
    parser.add_argument("--periods", type=int, default=5, help="f0 periods in each window")
    parser.add_argument("--settle", type=float, default=400e-9, help="seconds from t = 0 to the first window")
    parser.add_argument("--resettle", type=float, default=150e-9, help="seconds from each later step to its window")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    # Find the data
    if not args.f0 > 0 or args.periods < 1 or not args.settle >= 0 or not args.resettle >= 0:
        print("direct: --f0 and --periods must be positive, --settle and --resettle not negative", file=sys.stderr)
        return 2
    if args.data:
        path = Path(args.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "direct.txt"
    else:
        print("direct: no --data and no SIGNOFF_DIR, so there is no data file to read", file=sys.stderr)
        return 2

    # Take every figure before printing any
    def log(line):
        print(line, file=sys.stderr, flush=True)

    try:
        results = figures(read_columns(path, COLUMNS, DirectError), args.f0, args.periods, args.settle,
                          args.resettle, log)
    except (DirectError, SpectrumError, OSError) as error:
        print(f"direct: {error}", file=sys.stderr, flush=True)
        return 1
    for result in results:
        for name in FIGURES:
            print(f"{name} = {result[name]:.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
