# Tail sink match by hand, from the kit's mismatch parameters

import argparse
import math
import sys
from pathlib import Path

from ..kit import KitError
from .pelgrom import HandError, compare, evaluate, geometry_expression, mismatch_constant, simulated_sigma_mv
from .second_run import RunError, run_text

ROW = "sink_match"

# The 40-sample sigma carries about 11 % of statistical spread, so 0.7 to 1.4 still catches a factor of 2
TOLERANCE = 0.4

UNIT_POINT = """* gm over Id of one mirror unit in the sinks bench
Xdut 0 0 0 0 0 0 0 0 outp outn iref tail_i tail_q vdd 0 quadrupler_core
Vdd vdd 0 dc 1.8
Iref vdd iref dc 10u
Vsink_a xdut.d_a 0 dc 0.45
Vsink_b xdut.d_b 0 dc 0.45
Vtail_i tail_i 0 dc 0.45
Vtail_q tail_q 0 dc 0.45
.control
save @m.xdut.xbias.xm2_1_0.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xbias.xm2_1_0.msky130_fd_pr__nfet_01v8[id]
op
let ratio = @m.xdut.xbias.xm2_1_0.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xbias.xm2_1_0.msky130_fd_pr__nfet_01v8[id]
echo "gm_over_id = $&ratio"
.endc
.end
"""


def gm_over_id(netlist: Path) -> float:
    """gm over Id in 1/V of one mirror unit of the first sink leg at tt, from an ngspice operating point."""
    text, code, _ = run_text(UNIT_POINT, [netlist])
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() == "gm_over_id":
            try:
                ratio = float(value)
            except ValueError as error:
                raise HandError(f"ngspice printed {line!r}") from error
            if code == 0 and ratio > 0:
                return ratio
    raise HandError(f"no gm over Id from the operating point (exit {code}):\n" + "\n".join(text.splitlines()[-6:]))


def hand_sigma_pct(ratio: float, w: float, l: float, fingers: int, kit: str = "sky130") -> float:
    """One sigma of the difference of two legs over their mean, each of `fingers` independent fingers, in percent.

    The input unit's mismatch moves both legs alike and drops out of the difference.
    """
    if ratio <= 0 or w <= 0 or l <= 0 or fingers < 1:
        raise HandError(f"gm over Id {ratio}, finger {w} x {l} um and {fingers} fingers do not make a leg")
    finger = mismatch_constant(kit) * evaluate(geometry_expression(kit), w, l) / math.sqrt(w * l)
    return 100 * ratio * finger * math.sqrt(2 / fingers)


def main(argv=None) -> int:
    from ..blocks.quadrupler import CORE
    parser = argparse.ArgumentParser(description="Compare the tail sinks' simulated mismatch spread with the Pelgrom hand value.")
    parser.add_argument("--values", default="build/signoff/quadrupler/spec/values.csv")
    parser.add_argument("--netlist", default="build/spice/quadrupler_core.spice")
    args = parser.parse_args(argv)

    fingers = CORE.bias.fingers * CORE.bias.outputs[0]
    try:
        ratio = gm_over_id(Path(args.netlist))
        hand = hand_sigma_pct(ratio, CORE.bias.w, CORE.bias.l, fingers)
        simulated = simulated_sigma_mv(Path(args.values), ROW)
        found, within = compare(hand, simulated, TOLERANCE)
    except (HandError, KitError, RunError, OSError) as error:
        print(f"FAIL sink match: {error}", flush=True)
        return 1
    print(f"sink match sigma: gm/Id {ratio:.2f} 1/V, {fingers} fingers a leg, hand {hand:.3f} %, "
          f"simulated {simulated:.3f} %, ratio {found:.3f}", flush=True)
    print(("pass" if within else "FAIL") + f" ratio within {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}", flush=True)
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
