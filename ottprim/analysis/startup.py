# Quadrupler start-up and drift
#
# The startup bench applies one amplitude at t = 0 and runs for microseconds. The 4f0 and the
# supply current are taken over windows of whole f0 periods, each window one period after the
# last. The start-up time is the end of the first window from which every later window's 4f0
# lies within 1 % of the settled value, the mean over the last microsecond. The drift is the
# change of the 4f0 and the supply current from the window that starts at --drift-from to the
# last window, which shows any mode slower than the coupling.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .spectrum import SpectrumError, phasor, read_columns, time_step

COLUMNS = ("outp", "outn", "idd")
FIGURES = ("startup_ns", "out_4f0_mv", "drift_4f0_pct", "drift_idd_pct", "idd_ua")

# 4f0 within this fraction of its settled value counts as started
BAND = 0.01

# The settled value is the mean over this last stretch of the run
SETTLED_SPAN = 1e-6

PERIODS = 5
PERIOD_TOLERANCE = 1e-4


class StartupError(ValueError):
    """A data file that the start-up can't be taken from."""


def sliding(table: dict, f0: float, periods: int = PERIODS) -> tuple:
    """Start times, 4f0 peaks and mean supply currents of windows of `periods` periods, one period apart."""
    time = table["time"]
    try:
        step = time_step(time)
    except SpectrumError as error:
        raise StartupError(f"time: {error}") from None
    per_period = 1 / (f0 * step)
    if abs(per_period - round(per_period)) > PERIOD_TOLERANCE:
        raise StartupError(f"a period of {1e9 / f0:.6g} ns holds {per_period:.6f} samples of {step * 1e12:.6g} ps, "
                           "so a window is not whole periods")
    per_period = round(per_period)
    count = periods * per_period
    firsts = range(0, len(time) - count + 1, per_period)
    if len(firsts) < 2:
        raise StartupError(f"the run of {time[-1] * 1e9:.1f} ns holds fewer than two windows of {periods} periods")
    out = table["outp"] - table["outn"]
    starts = np.array([time[first] for first in firsts])
    levels = np.array([abs(phasor(out[first:first + count], 4 * periods, 4 * f0, time[first])) for first in firsts])
    currents = np.array([np.mean(table["idd"][first:first + count]) for first in firsts])
    return starts, levels, currents, count * step


def measure(table: dict, f0: float = 50e6, drift_from: float = 1e-6) -> dict:
    """The start-up time, the settled 4f0 and supply current, and their drift from `drift_from` to the end."""
    starts, levels, currents, length = sliding(table, f0)
    end = starts[-1] + length
    if drift_from + length > end or end - SETTLED_SPAN < drift_from:
        raise StartupError(f"the run ends at {end * 1e9:.1f} ns, too soon for a drift from {drift_from * 1e9:.1f} ns "
                           f"and a settled stretch of {SETTLED_SPAN * 1e9:.0f} ns")
    if not np.all(currents > 0):
        raise StartupError("the supply current is not positive in every window; the deck must write the current into the block")

    # Take the settled values over the last stretch
    last = starts >= end - SETTLED_SPAN - 1e-15
    settled = float(np.mean(levels[last]))
    if not settled > 0:
        raise StartupError("the output holds no 4f0 at the end of the run")

    # Find the first window after which every window stays in the band
    outside = np.flatnonzero(np.abs(levels / settled - 1) > BAND)
    if len(outside) and outside[-1] == len(levels) - 1:
        raise StartupError(f"the 4f0 leaves the {BAND:.0%} band in the last window, so the run never settles")
    index = outside[-1] + 1 if len(outside) else 0
    startup = starts[index] + length

    # Compare the drift window with the last one
    early = int(np.argmin(np.abs(starts - drift_from)))
    return dict(startup_ns=startup * 1e9, out_4f0_mv=settled * 1e3,
                drift_4f0_pct=100 * (levels[-1] / levels[early] - 1),
                drift_idd_pct=100 * (currents[-1] / currents[early] - 1),
                idd_ua=float(np.mean(currents[last])) * 1e6)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"startup: {message}\n")


def main(argv=None) -> int:
    parser = Parser(prog="python3 -m ottprim.analysis.startup",
                    description="Print the quadrupler's start-up time and its drift from the startup bench's data.")
    parser.add_argument("--data", help="the bench's data file, $SIGNOFF_DIR/startup.txt by default")
    parser.add_argument("--f0", type=float, default=50e6, help="input frequency in Hz")
    parser.add_argument("--drift-from", type=float, default=1e-6, help="start of the window that the drift is taken from, s")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    if args.data:
        path = Path(args.data)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "startup.txt"
    else:
        print("startup: no --data and no SIGNOFF_DIR, so there is no data file to read", file=sys.stderr)
        return 2

    # Measure, then print
    try:
        found = measure(read_columns(path, COLUMNS, StartupError), args.f0, args.drift_from)
    except (StartupError, SpectrumError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"startup: settled 4f0 {found['out_4f0_mv']:.3f} mV, in its band from {found['startup_ns']:.0f} ns",
          file=sys.stderr, flush=True)
    for name in FIGURES:
        print(f"{name} = {found[name]:.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
