# Gain over direct generation

import sys

import numpy as np

from . import settling
from .hrr import ratio_db, settled_figures, windowed_main
from .spectrum import phasor

COLUMNS = ("normal", "direct", "idd_normal", "idd_direct", "amp")

FIGURES = ("amplitude_mv", "out_4f0_mv", "direct_4f0_mv", "gain_4f0_db", "idd_normal_ua", "idd_direct_ua",
           "dc_mismatch_pct")

# Figures that the settling check compares, printed for the earlier window too
SETTLED = ("out_4f0_mv", "direct_4f0_mv")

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


def figures(table: dict, f0: float = 50e6, periods: int = 5, settle: float = 800e-9, resettle: float = 400e-9,
            spacing: float = settling.TIME_CONSTANT, log=None, rows: dict | None = None) -> list:
    """The later window's figures of every amplitude segment, in amplitude order, windows placed as in the hrr bench.

    Each chain's 4f0 must hold within the settling check's step between the two windows; the
    bench prints no HRR, so `rows` is not used.
    """
    return settled_figures(table, segment_figures, f0, periods, settle, resettle, spacing, DirectError, log, "direct",
                           SETTLED, {})


def main(argv=None) -> int:
    return windowed_main(argv, "direct", "Print the 4f0 of the normal core, of the core with its doubler signal path "
                         "opened, and their ratio, once per input amplitude, from the direct bench's data.",
                         COLUMNS, figures, FIGURES, DirectError, periods=5, settle=800e-9, resettle=400e-9,
                         settled=SETTLED)


if __name__ == "__main__":
    sys.exit(main())
