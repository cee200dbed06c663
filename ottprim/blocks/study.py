# Sizing study of the quadrupler

import argparse
import dataclasses
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..analysis import hrr
from ..analysis.spectrum import resample
from ..analysis.second_run import RunError, run_text
from . import quadrupler

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "hrr.sp"
LIMITS = ROOT / "signoff" / "quadrupler.limits.toml"
# The hrr bench's windows, as signoff/quadrupler.toml passes them to its post script
POST = dict(periods=4, settle=440e-9, resettle=260e-9)
GRID = 25e-12


def corners(path: Path = LIMITS) -> dict:
    """The specification's corners: name to (process, passives, temperature, supply)."""
    table = tomllib.loads(Path(path).read_text())
    found = {corner["name"]: (corner["process"], corner.get("res", "typ"), corner["temp"], corner["vdd"])
             for corner in table.get("corner", [])}
    if not found:
        raise RunError(f"{path} names no corner")
    return found


def setting(corner: str, known: dict) -> tuple:
    """Process, passives, temperature and supply of a known corner."""
    if corner not in known:
        raise RunError(f"unknown corner {corner!r}; the known corners are {', '.join(known)}")
    return known[corner]


def write_netlist(folder: Path, size: quadrupler.QuadruplerSize) -> Path:
    # Render the sizing's whole netlist into a run folder
    netlist = folder / "quadrupler.spice"
    netlist.write_text(quadrupler.netlist("quadrupler", size))
    return netlist


def run(size: quadrupler.QuadruplerSize, corner: str, deck: Path = DECK, seed: int | None = None) -> tuple:
    """One hrr run of a sizing at one corner; returns the seconds it took and the figures per amplitude."""
    process, passives, temp, vdd = setting(corner, corners())
    with tempfile.TemporaryDirectory(prefix="ottprim_study_") as folder:
        netlist = write_netlist(Path(folder), size)
        start = time.monotonic()
        text, code, data = run_text(Path(deck).read_text(), [netlist], process + ("_mm" if seed else ""), vdd, temp,
                                    timeout_s=1800, data="hrr.txt", seed=seed or 1, passives=passives)
        seconds = time.monotonic() - start
    if code != 0 or data is None:
        raise RunError(f"ngspice failed at {corner} (exit {code}):\n" + "\n".join(text.splitlines()[-8:]))
    with tempfile.NamedTemporaryFile("w", suffix=".txt") as copy:
        copy.write(data)
        copy.flush()
        return seconds, hrr.figures(resample(hrr.read(Path(copy.name)), GRID, held=("amp",)), **POST)


OPERATING_POINT = """* quadrupler operating point, no input signal
Xdut inp inn outp outn ibias vdd 0 quadrupler
Vdd vdd 0 dc {vdd}
Iref vdd ibias dc 10u
Vinp inp 0 dc 1.2
Vinn inn 0 dc 1.2
.control
op
echo "gate_bias_v = $&v(ibias)"
echo "mirror_input_v = $&v(xdut.iref)"
echo "outp_v = $&v(outp)"
echo "d_a_v = $&v(xdut.xcore.d_a)"
echo "s_a_v = $&v(xdut.xcore.s_a)"
echo "buffer_output_v = $&v(xdut.xdrive.i_p)"
echo "buffer_tail_v = $&v(xdut.tail_i)"
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
"""
POINT_NAMES = ("gate_bias_v", "mirror_input_v", "outp_v", "d_a_v", "s_a_v", "buffer_output_v", "buffer_tail_v", "idd_ua")

# Corners outside the specification's five, for the operating point only
CROSSINGS = {"ss_cold_rclow": ("ss", "low", -40, 1.71), "ff_hot_rchigh": ("ff", "high", 85, 1.71)}


def operating_point(size: quadrupler.QuadruplerSize, corner: str) -> dict:
    """DC node voltages and supply current of a sizing at one corner, with no input signal."""
    process, passives, temp, vdd = setting(corner, {**corners(), **CROSSINGS})
    with tempfile.TemporaryDirectory(prefix="ottprim_point_") as folder:
        netlist = write_netlist(Path(folder), size)
        text, code, _ = run_text(OPERATING_POINT, [netlist], process, vdd, temp, passives=passives)
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in POINT_NAMES:
            try:
                found[name.strip()] = float(value)
            except ValueError as error:
                raise RunError(f"the operating point printed {line!r}") from error
    missing = [name for name in POINT_NAMES if name not in found]
    if code != 0 or missing:
        raise RunError(f"the operating point at {corner} failed (exit {code}, missing {', '.join(missing)}):\n"
                       + "\n".join(text.splitlines()[-6:]))
    return found


def scaled(size, **changes):
    # Copy a frozen size with some fields changed
    return dataclasses.replace(size, **changes)


def candidates() -> dict:
    """The sizings of the study, from the plan's probe values to the block's sizes."""
    chosen = quadrupler.QUADRUPLER
    core, drive = chosen.core, chosen.drive

    # Take the plan's buffers of 20 um at L = 0.3 um, 60 uA tails (the nearest even leg to 70 uA) and 10 kOhm loads
    short = scaled(drive.pair_i, l=0.3)
    plan_bias = scaled(core.bias, ratio=38, outputs=(12, 12, 6, 6, 2))
    plan_load = scaled(drive.load, l=43.0)
    plan_drive = scaled(drive, pair_i=short, pair_q=short, load=plan_load)
    plan = scaled(chosen, core=scaled(core, bias=plan_bias), drive=plan_drive)

    # Raise the buffer tails to 80 uA, then the loads to about 11.7 kOhm, then lengthen the buffer pairs for matching
    tails = scaled(chosen, drive=plan_drive)
    loads = scaled(chosen, drive=scaled(drive, pair_i=short, pair_q=short))
    return {"plan probe values": plan, "buffer tails 80 uA": tails, "buffer loads 11.7 kOhm": loads,
            "buffer pairs at L = 0.6 um (chosen)": chosen}


def summary(results: list) -> dict:
    """Worst figures of one sizing over its corners and amplitudes."""
    low = [row for _, rows in results for row in rows if round(row["amplitude_mv"]) == 100]
    every = [row for _, rows in results for row in rows]
    return {
        "out_4f0_mv at 100 mV, least": min(row["out_4f0_mv"] for row in low),
        "hrr_2f0_db, least": min(row["hrr_2f0_db"] for row in every),
        "quad_phase_deg, largest": max(every, key=lambda row: abs(row["quad_phase_deg"]))["quad_phase_deg"],
        "idd_ua, largest": max(row["idd_ua"] for row in every),
        "d_min_v, least": min(row["d_min_v"] for row in every),
        "zin_ohm, least": min(row["zin_ohm"] for row in every),
    }


PAGE = """# Quadrupler sizing study

This page is generated by `python3 -m ottprim.blocks.study --report doc/sizing_study.md`.
Do not edit it by hand.

Each sizing is the whole `quadrupler` schematic twin, built only of the primitives'
instances, run through the `hrr` bench (`benches/hrr.sp`) at the five corners of the
specification and four input amplitudes. Each figure is the worst over those twenty points.
The first sizing takes the plan's probe values as far as the primitives allow them: the bias
mirror's legs are whole units of 10 uA, so the 125 uA sinks become 120 uA and the 70 uA buffer
tails 60 uA. Every sizing uses the block's quadrature network and gate bias resistors, which
were centred and sized for the last one, so the HRR at 2f0 of the earlier sizings is not
their best.

{table}

{corners}
"""


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run the quadrupler's sizing study through the hrr bench at every corner.")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--report", help="write the tables as a Markdown page")
    parser.add_argument("--operating-point", action="store_true", help="print the block's DC operating point at every corner and stop")
    args = parser.parse_args(argv)

    # Print the operating point alone
    if args.operating_point:
        names = [*corners(), *CROSSINGS]
        try:
            with ThreadPoolExecutor(args.workers) as pool:
                points = list(pool.map(lambda corner: operating_point(quadrupler.QUADRUPLER, corner), names))
        except RunError as error:
            print(f"FAIL {error}", flush=True)
            return 1
        print("| corner | " + " | ".join(POINT_NAMES) + " |\n|---|" + "---|" * len(POINT_NAMES))
        for corner, point in zip(names, points):
            print(f"| {corner} | " + " | ".join(f"{point[name]:.3f}" if name.endswith("_v") else f"{point[name]:.1f}"
                                                for name in POINT_NAMES) + " |", flush=True)
        return 0

    sizings = candidates()
    names = list(corners())
    jobs = [(label, corner) for label in sizings for corner in names]
    print(f"running {len(jobs)} hrr runs on {args.workers} workers", flush=True)

    def job(item):
        label, corner = item
        seconds, rows = run(sizings[label], corner)
        print(f"done {label} at {corner} in {seconds:.0f} s", flush=True)
        return label, corner, seconds, rows

    try:
        with ThreadPoolExecutor(args.workers) as pool:
            done = list(pool.map(job, jobs))
    except (RunError, hrr.HrrError) as error:
        print(f"FAIL {error}", flush=True)
        return 1

    # Tabulate the worst figures of each sizing
    keys = list(summary([(done[0][1], done[0][3])]))
    lines = ["| sizing | " + " | ".join(keys) + " |", "|---|" + "---|" * len(keys)]
    for label in sizings:
        worst = summary([(corner, rows) for name, corner, _, rows in done if name == label])
        lines.append(f"| {label} | " + " | ".join(f"{value:.2f}" for value in worst.values()) + " |")
    table = "\n".join(lines)

    # Tabulate the chosen sizing at each corner
    chosen = list(sizings)[-1]
    rows = ["| corner | amplitude mV | 4f0 mV | HRR f0 dBc | HRR 2f0 dBc | HRR 3f0 dBc | idd uA | d min V | zin Ohm | run s |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, corner, seconds, figures in done:
        if name != chosen:
            continue
        for row in figures:
            rows.append(f"| {corner} | {row['amplitude_mv']:.0f} | {row['out_4f0_mv']:.1f} | {row['hrr_f0_db']:.1f} | "
                        f"{row['hrr_2f0_db']:.1f} | {row['hrr_3f0_db']:.1f} | {row['idd_ua']:.1f} | {row['d_min_v']:.3f} | "
                        f"{row['zin_ohm']:.0f} | {seconds:.0f} |")
    corner_table = "The chosen sizing at each corner:\n\n" + "\n".join(rows)
    print(table + "\n\n" + corner_table, flush=True)
    if args.report:
        Path(args.report).write_text(PAGE.format(table=table, corners=corner_table))
        print(f"wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
