# Quadrupler schematic twins, sizing study inputs and planted faults

import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from ottprim.analysis.second_run import RunError
from ottprim.blocks import qaf, quadrupler, study
from ottprim.blocks.instances import Instance, ports, render
from ottprim.primitives.nfet_pair import PairSize

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PORTS = {
    "qaf": "inp inn ip in qp qn vss",
    "drive": "ip in qp qn tap tan tbp tbn dap dan dbp dbn ibias iref tail_i tail_q vdd vss",
    "quadrupler_core": "tap tan tbp tbn dap dan dbp dbn outp outn iref tail_i tail_q vdd vss",
    "quadrupler": "inp inn outp outn ibias vdd vss",
}


def subcircuits(text: str) -> dict:
    # Split a netlist into its subcircuits, name to (ports, body lines)
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)(.*?)\n(.*?)^\.ends \1", text, re.M | re.S):
        body = [line for line in match[3].splitlines() if line.strip() and not line.startswith("*")]
        found[match[1]] = (match[2].split(), body)
    return found


@pytest.mark.parametrize("cell", quadrupler.CELLS)
def test_cell_ports_and_only_primitive_instances(cell):
    print(f"rendering {cell}")
    cells = subcircuits(quadrupler.netlist(cell))
    assert cells[cell][0] == PORTS[cell].split()
    for name, (_, body) in cells.items():
        assert " m=" not in "\n".join(body), name
        if name in quadrupler.CELLS:
            # Hold the block's own cells to instances, never an ideal element
            assert all(line.startswith("X") for line in body), name


def test_every_call_matches_its_subcircuit_ports():
    cells = subcircuits(quadrupler.netlist("quadrupler"))
    for name, (_, body) in cells.items():
        for line in body:
            words = line.split()
            if words[-1] in cells:
                assert len(words) - 2 == len(cells[words[-1]][0]), f"{name}: {line}"


def test_core_halves_are_on_opposite_quadrature_pairs():
    _, body = subcircuits(quadrupler.netlist("quadrupler_core"))["quadrupler_core"]
    calls = {line.split()[0]: line.split()[1:] for line in body}
    assert calls["Xtop_a"][:4] == ["tap", "tan", "outp", "outp"]
    assert calls["Xdoubler_a"][:5] == ["dap", "dan", "s_a", "s_a", "d_a"]
    assert calls["Xtop_b"][:4] == ["tbp", "tbn", "outp", "outp"]
    assert calls["Xdoubler_b"][:5] == ["dbp", "dbn", "s_b", "s_b", "d_b"]
    assert calls["Xbias"][:7] == ["iref", "d_a", "d_b", "tail_i", "tail_q", "outn", "vss"]


def test_each_buffer_output_feeds_one_top_gate_and_one_doubler_gate():
    _, body = subcircuits(quadrupler.netlist("drive"))["drive"]
    calls = {line.split()[0]: line.split()[1:] for line in body}
    units = quadrupler.DRIVE.coupling.units
    # Every gate has its own array, all of whose units feed it from one buffer output
    expected = {"i_p": ("dap", "tbp"), "i_n": ("dan", "tbn"), "q_p": ("dbp", "tap"), "q_n": ("dbn", "tan")}
    for output, gates in expected.items():
        for gate in gates:
            nets = calls[f"Xcoupling_{gate}"]
            assert nets[:units] == [gate] * units
            assert nets[units:units + 2] == [output, "vss"]
    assert sum(name.startswith("Xcoupling_") for name in calls) == 8


def test_reference_leg_carries_the_core_current_ratio():
    # Hold outn at the DC level of outp: the reference leg's share times its resistance
    core = quadrupler.CORE
    legs = core.bias.outputs
    passives = qaf.kit_passives()
    load = qaf.resistance(core.load, passives)
    reference = qaf.resistance(core.reference, passives)
    assert (legs[0] + legs[1]) * load == pytest.approx(legs[4] * reference, rel=1e-9)


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="unknown quadrupler cell"):
        quadrupler.netlist("nocell")


def test_device_count_by_hand():
    # Count one pair by hand: 2 devices x units x 2 fingers, and a one-finger dummy at each end of 2 rows
    assert quadrupler.extracted(Instance("pair", PairSize(w=30.0, l=0.3, units=4)))["mos"] == 2 * 4 * 2 + 4
    # Count the mirror: 43 one-finger units in each of 2 rows, and the dummies
    assert quadrupler.extracted(Instance("bias", quadrupler.CORE.bias))["mos"] == 2 * 43 + 4
    # Count the bare bypass: its four active units and no dummies
    assert quadrupler.extracted(Instance("bypass", quadrupler.CORE.bypass))["capacitor"] == 4
    counts = quadrupler.device_count()
    total = sum(counts.values(), Counter())
    print(f"extracted devices: {dict(total)}")
    # Top pairs, doublers, the mirror, the buffers and the gate bias follower's two pairs
    assert total["mos"] == 2 * 20 + 2 * 12 + 90 + 2 * 12 + 2 * 12


def test_corners_come_from_the_limits_file():
    found = study.corners()
    assert set(found) == {"tt", "ss_hot_rclow", "ss_hot_rchigh", "ff_cold_rclow", "ff_cold_rchigh"}
    assert found["ss_hot_rclow"] == ("ss", "low", 85, 1.71)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(RunError, match="names no corner"):
        study.corners(path)
    path.write_text("kind = \n")
    with pytest.raises(Exception):
        study.corners(path)


def test_unknown_corner_is_refused_before_any_run():
    with pytest.raises(RunError, match="unknown corner 'hot_and_cold'"):
        study.run(quadrupler.QUADRUPLER, "hot_and_cold")
    with pytest.raises(RunError, match="unknown corner 'hot_and_cold'"):
        study.operating_point(quadrupler.QUADRUPLER, "hot_and_cold")


def test_summary_takes_the_worst_in_either_order():
    low = dict(amplitude_mv=100.0, out_4f0_mv=50.0, hrr_2f0_db=30.0, quad_phase_deg=-0.5, idd_ua=430.0, d_min_v=0.45, zin_ohm=600.0)
    high = dict(amplitude_mv=100.0, out_4f0_mv=80.0, hrr_2f0_db=25.0, quad_phase_deg=0.3, idd_ua=440.0, d_min_v=0.50, zin_ohm=540.0)
    for rows in ([low, high], [high, low]):
        worst = study.summary([("a", rows)])
        assert worst["out_4f0_mv at 100 mV, least"] == 50.0
        assert worst["hrr_2f0_db, least"] == 25.0
        assert worst["quad_phase_deg, largest"] == -0.5
        assert worst["idd_ua, largest"] == 440.0
        assert worst["d_min_v, least"] == 0.45
        assert worst["zin_ohm, least"] == 540.0


def test_summary_of_no_run_fails():
    with pytest.raises(ValueError):
        study.summary([])


@pytest.mark.parametrize("fault, changed", [
    ("half_width_top_pair", "core_top_pair_b"),
    ("qaf_resistor_0p6", "qaf_r_i2_p"),
])
def test_fault_patch_changes_one_instance(tmp_path, fault, changed):
    # Apply the patch to a copy of the package and compare the two netlists
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "ottprim", tmp_path / "ottprim")
    shutil.copytree(ROOT / "templates", tmp_path / "templates")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = "from ottprim.blocks import quadrupler; print(quadrupler.netlist('quadrupler'))"
    built = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    clean, planted = subcircuits(quadrupler.netlist("quadrupler")), subcircuits(built.stdout)
    differ = [name for name in clean if clean[name] != planted[name]]
    print(f"{fault} changes {differ}")
    assert differ == [changed]


def test_shorted_tail_changes_the_core_layout_and_not_the_schematic(tmp_path):
    # Apply the patch to a copy of the package and compare netlists and drawn shapes
    patch = FAULTS / "shorted_tail.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "ottprim", tmp_path / "ottprim")
    shutil.copytree(ROOT / "templates", tmp_path / "templates")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = ("from ottprim.blocks import quadrupler, core_layout; print(quadrupler.netlist('quadrupler_core')); "
              "print('SHAPES', len(core_layout.draw().layout.lines))")
    built = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    netlist, shapes = built.stdout.rsplit("SHAPES", 1)
    from ottprim.blocks import core_layout
    clean = len(core_layout.draw().layout.lines)
    print(f"shorted_tail adds {int(shapes) - clean} lines to the core's Magic script", flush=True)
    assert netlist.strip() == quadrupler.netlist("quadrupler_core").strip()
    assert int(shapes) > clean
