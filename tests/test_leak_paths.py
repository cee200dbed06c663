# Offset paths to the output f0

import cmath
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ottprim.analysis import leak_paths, pelgrom
from ottprim.analysis.leak_paths import (F0, GROUPS, AGREEMENT, PathError, Probe, compare, fingers, gate_swing,
                                         main, one_pole, phasor, pole_response, read_probe, read_run, sigma_mv,
                                         solve_half, with_offset, worst)

CASES = Path(__file__).parent / "cases" / "leak_paths"
SAMPLES = 800
TIME = np.arange(SAMPLES) / (SAMPLES * F0)
OMEGA = 2 * math.pi * F0


def netlist(top_fingers=8, skip=None):
    print(f"netlist with {top_fingers} top fingers a device", flush=True)
    lines = [".subckt quadrupler inp inn outp outn ibias vdd vss"]
    sizes = {"i": (5, 0.6, 4), "t": (30, 0.3, top_fingers), "d": (30, 0.3, 4)}
    count = 0
    for gate in leak_paths.GATES:
        if gate == skip:
            continue
        w, l, number = sizes[gate[0]]
        if gate in ("tbp", "tbn"):
            number = 8
        for _ in range(number):
            count += 1
            lines.append(f"X{count} drain {gate} source vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w={w} l={l}")
    lines.append(".ends quadrupler")
    return "\n".join(lines) + "\n"


# Netlist and offset

def test_fingers_and_sigma():
    found = fingers(netlist())
    assert len(found["tap"]) == 8 and len(found["ip"]) == 4
    top = next(group for group in GROUPS if group.name == "top")
    assert sigma_mv(top, found) == pytest.approx(pelgrom.sigma_offset_mv(30, 0.3, 8))


def test_unequal_pair_fails():
    text = netlist() + "X999 drain tap source vss sky130_fd_pr__nfet_01v8 w=30 l=0.3\n"
    with pytest.raises(PathError, match="not two equal devices"):
        fingers(text)


def test_missing_gate_fails():
    with pytest.raises(PathError, match="no finger on gate dan"):
        fingers(netlist(skip="dan"))


def test_garbled_size_fails():
    with pytest.raises(PathError, match="not a number"):
        fingers(netlist().replace("w=30 l=0.3", "w=3O l=0.3", 1))


def test_offset_moves_only_the_pair():
    top = next(group for group in GROUPS if group.name == "top")
    text = with_offset(netlist(), top, 0.66e-3)
    print(text.splitlines()[-3:], flush=True)
    assert text.count(" tap_offset source ") == 8 and text.count(" tan_offset source ") == 8
    assert " tbp source " in text and " dap source " in text
    assert "Voffset_tap tap_offset tap dc -3.300000e-04" in text
    assert "Voffset_tan tan_offset tan dc 3.300000e-04" in text
    assert text.index("Voffset_tan") < text.index(".ends")


def test_offset_without_its_gate_fails():
    top = next(group for group in GROUPS if group.name == "top")
    with pytest.raises(PathError, match="no finger on gate tan"):
        with_offset(netlist(skip="tan"), top, 1e-3)


# Arithmetic against hand values

def test_one_pole_reads_back():
    gain, tau = 2400.0, 1.5e-9
    measured = gain / (1 + 1j * 4 * OMEGA * tau)
    assert one_pole(measured, 4) == pytest.approx((gain, tau))
    assert one_pole(-measured, 4, signed=True) == pytest.approx((-gain, tau))


def test_one_pole_refuses_a_leading_ratio():
    with pytest.raises(PathError, match="no one-pole reading"):
        one_pole(cmath.rect(1000, math.radians(30)), 1)


def test_half_passes_a_quarter_with_a_stiff_bypass():
    # With node d held, the doubler's gds takes a / (gT + a) of the top pair's injected current
    top, drain = np.full(SAMPLES, 3e-3), np.full(SAMPLES, 1e-3)
    injected = 1e-6 * np.cos(OMEGA * TIME)
    solved = solve_half(top, drain, np.full(SAMPLES, 2e-3), 0.0, 1.0, injected, np.zeros(SAMPLES))
    print(f"output f0 {abs(2 * solved['current'][1]) * 1e6:.4f} uA", flush=True)
    assert 2 * solved["current"][1] == pytest.approx(0.25e-6, rel=1e-6)


def test_half_matches_the_two_node_phasor():
    top, drain, source, node_s, node_d = 3e-3, 1e-3, 2.5e-3, 1e-12, 5e-12
    injected = 1e-6 * np.cos(OMEGA * TIME)
    solved = solve_half(np.full(SAMPLES, top), np.full(SAMPLES, drain), np.full(SAMPLES, source), node_s, node_d,
                        np.zeros(SAMPLES), injected)
    s, d = 1j * OMEGA * node_s, 1j * OMEGA * node_d
    matrix = np.array([[top + drain + s, -source], [drain, -source - d]])
    swing_s, _ = np.linalg.solve(matrix, [-1e-6, -1e-6])
    assert 2 * solved["current"][1] == pytest.approx(-top * swing_s, rel=1e-6)


def test_half_holds_the_mean_current():
    # The sink holds node d's mean current, so a steady injection leaves no mean at the output
    modulated = 3e-3 * (1 + 0.5 * np.cos(2 * OMEGA * TIME))
    solved = solve_half(modulated, np.full(SAMPLES, 1e-3), np.full(SAMPLES, 2e-3), 1e-12, 5e-12,
                        np.full(SAMPLES, 1e-6), np.zeros(SAMPLES))
    assert abs(solved["current"][0]) < 1e-15


def buffer_probe(gm_swing=0.2e-3, tail=0.3e-12, gain=5000.0, tau=4e-9):
    swing = gm_swing * np.cos(OMEGA * TIME)
    period = {"gm_ip": 0.6e-3 + swing, "gm_in": 0.6e-3 - swing}
    for gate in ("ip", "in"):
        period[f"gds_{gate}"] = np.zeros(SAMPLES)
        period[f"gmbs_{gate}"] = np.zeros(SAMPLES)
    return Probe(period, 2400.0, 1.5e-9, {}, {}, tail, {"a": gain, "b": gain}, {"a": tau, "b": tau})


def test_buffer_tail_and_gates_match_the_phasors():
    # gm of 0.6 mS each, swinging 0.2 mS at f0 in opposite senses: the tail sees -dV h at f0
    offset, gm, swing, tail = 1e-3, 0.6e-3, 0.2e-3, 0.3e-12
    swings, tail_wave = gate_swing(buffer_probe(swing, tail), offset)
    tail_phasor = -offset * swing / (2 * gm + 1j * OMEGA * tail)
    load = pole_response(5000.0, 4e-9, np.array([1, 2]))
    differential, common = swings["a"]
    print(f"tail {abs(tail_phasor) * 1e3:.4f} mV, gate 2f0 {abs(phasor(differential, 2)) * 1e3:.4f} mV", flush=True)
    assert phasor(tail_wave, 1) == pytest.approx(tail_phasor, rel=1e-6)
    assert phasor(common, 1) == pytest.approx(-load[0] / 2 * 1j * OMEGA * tail * tail_phasor, rel=1e-6)
    assert phasor(differential, 2) == pytest.approx(load[1] * -swing * tail_phasor, rel=1e-6)


def test_buffer_common_mode_keeps_its_sign_with_crossed_outputs():
    straight, _ = gate_swing(buffer_probe(), 1e-3)
    crossed, _ = gate_swing(buffer_probe(gain=-5000.0), 1e-3)
    assert phasor(crossed["a"][1], 1) == pytest.approx(phasor(straight["a"][1], 1), rel=1e-9)
    assert phasor(crossed["a"][0], 2) == pytest.approx(-phasor(straight["a"][0], 2), rel=1e-9)


def test_buffer_without_a_tail_capacitance_leaves_no_common_mode():
    swings, _ = gate_swing(buffer_probe(tail=0.0), 1e-3)
    assert abs(phasor(swings["b"][1], 1)) < 1e-15


def core_probe(swinging, swing=0.1e-3):
    constant = np.ones(SAMPLES)
    period = {"outp": 0 * constant}
    for gate, mean in (("tap", 1.5e-3), ("tan", 1.5e-3), ("tbp", 1.5e-3), ("tbn", 1.5e-3),
                       ("dap", 0.5e-3), ("dan", 0.5e-3), ("dbp", 0.5e-3), ("dbn", 0.5e-3)):
        sense = {swinging[0]: 1, swinging[1]: -1}.get(gate, 0)
        period[f"gm_{gate}"] = mean * constant + sense * swing * np.cos(OMEGA * TIME)
        period[f"gds_{gate}"] = (0.5e-3 if gate[0] == "d" else 0.0) * constant
        period[f"gmbs_{gate}"] = 0 * constant
    stiff = {"a": 1.0, "b": 1.0}
    return Probe(period, 2000.0, 0.0, {"a": 0.0, "b": 0.0}, stiff, 0.0, {}, {})


@pytest.mark.parametrize("group, share", [("top", 0.25), ("doubler", 0.75)])
def test_core_paths_match_the_hand_value(group, share):
    # With node d held and no C_s, the output takes gds_D / (g_T + gds_D) of a top pair's offset
    # current and g_T / (g_T + gds_D) of a doubler's, here 1 and 3 mS
    offset, swing = 1e-3, 0.1e-3
    chosen = next(entry for entry in GROUPS if entry.name == group)
    predicted = leak_paths.predict(core_probe((chosen.positive, chosen.negative), swing), chosen, offset)
    print(f"{group}: output f0 {abs(predicted[1]) * 1e3:.4f} mV", flush=True)
    assert predicted[1] == pytest.approx(share * 2000.0 * offset * swing, rel=1e-6)
    assert abs(predicted[3]) < 1e-12


# The verdict

@pytest.mark.parametrize("simulated, within", [(1.51, False), (1.49, True), (1 / 1.51, False), (1 / 1.49, True)])
def test_agreement_limits(simulated, within):
    ratio, passed = compare(1.0, simulated)
    assert ratio == pytest.approx(simulated)
    assert passed is within


def test_compare_refuses_no_response():
    with pytest.raises(PathError, match="is not a response"):
        compare(0.0, 1e-4)


@pytest.mark.parametrize("ratios", [{"top": 1.2, "doubler": 0.6}, {"doubler": 0.6, "top": 1.2}])
def test_worst_either_way(ratios):
    assert worst(ratios) == ("doubler", 0.6)


@pytest.mark.parametrize("ratios", [{"top": 1.6, "doubler": 0.7}, {"doubler": 0.7, "top": 1.6}])
def test_worst_above_one(ratios):
    assert worst(ratios) == ("top", 1.6)


def record(ratios):
    groups = {name: {"ratio": ratio} for name, ratio in ratios.items()}
    return {"groups": groups}


@pytest.mark.parametrize("ratio, code", [(1.51, 1), (1.49, 0), (0.66, 1), (0.68, 0)])
def test_prediction_just_past_the_factor_fails(monkeypatch, ratio, code):
    monkeypatch.setattr(leak_paths, "analyse", lambda *arguments: record({"buffer": 1.0, "top": ratio, "doubler": 1.1}))
    assert main(["folder"]) == code


def test_missing_run_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothing"), "--out", str(tmp_path / "out")]) == 1
    assert "FAIL leak paths" in capsys.readouterr().out


def test_analysis_error_fails(monkeypatch, capsys):
    def broken(*arguments):
        raise PathError("ngspice exited with 1")
    monkeypatch.setattr(leak_paths, "analyse", broken)
    assert main(["folder"]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().out


# Run output

def write_run(path, stop=620e-9, garble=None, columns=("outp", "outn")):
    time = np.arange(0, stop + 1e-15, 100e-12)
    rows = [" ".join(["time", *columns])]
    for index, moment in enumerate(time):
        values = [1.2 + 1e-3 * math.cos(OMEGA * moment + 0.3) for _ in columns]
        rows.append(" ".join(f"{value:.10e}" for value in (moment, *values)))
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_run_reads_one_period(tmp_path):
    period = read_run(write_run(tmp_path / "paths.txt"))
    assert phasor(period["outp"], 1) == pytest.approx(cmath.rect(1e-3, 0.3), rel=1e-4)
    assert period["operating_point"]["outp"] == pytest.approx(1.2 + 1e-3 * math.cos(0.3))


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(PathError, match="no data file"):
        read_run(tmp_path / "paths.txt")


def test_garbled_run_output_fails(tmp_path):
    with pytest.raises(PathError, match="not 3 numbers"):
        read_run(write_run(tmp_path / "paths.txt", garble=500))


def test_short_run_output_fails(tmp_path):
    with pytest.raises(PathError, match="does not cover"):
        read_run(write_run(tmp_path / "paths.txt", stop=600e-9))


def test_probe_without_a_column_fails(tmp_path):
    period = read_run(write_run(tmp_path / "paths.txt"))
    with pytest.raises(PathError, match="no column v_xcore_s_a"):
        read_probe(period)


# The recorded runs at tt and ss_hot_rclow, 100 mV

def recorded(corner):
    return json.loads((CASES / f"{corner}.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss_hot_rclow"])
def test_recorded_f0_within_the_factor(corner):
    for name, figures in recorded(corner)["groups"].items():
        print(f"{corner} {name}: f0 ratio {figures['ratio']:.3f}", flush=True)
        assert 1 / AGREEMENT <= figures["ratio"] <= AGREEMENT


@pytest.mark.xfail(reason="the doubler path's 3f0 prediction reads 1.8 times its run at tt and 1.7 times at ss_hot_rclow, "
                          "and the buffer path's 1.5 times at tt; the core gates' own swing is left out and the "
                          "output's pole is fitted at 4f0", strict=True)
@pytest.mark.parametrize("corner", ["tt", "ss_hot_rclow"])
def test_recorded_3f0_within_the_factor(corner):
    for name, figures in recorded(corner)["groups"].items():
        print(f"{corner} {name}: 3f0 ratio {figures['ratio_3f0']:.3f}", flush=True)
        assert 1 / AGREEMENT <= figures["ratio_3f0"] <= AGREEMENT


def run_folder(tmp_path, amplitude="0.1", mismatch="0"):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.sp").write_text(f".param MC_MM_SWITCH={mismatch}\n.option seed=1\n.include cells.spice\n"
                                   f".param a1={amplitude} a2=0.2\n.control\ntran 25p 2u 0 200p\n.endc\n.end\n")
    (folder / "cells.spice").write_text(netlist())
    (folder / "post.log.cmd").write_text("cd /x && bash -e -o pipefail -c 'python3 benches/hrr_post.py --grid 25e-12'\n")
    init = tmp_path / "spiceinit"
    init.write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder, init


def test_other_amplitude_fails(tmp_path):
    folder, init = run_folder(tmp_path, amplitude="0.2")
    with pytest.raises(PathError, match="not 100 mV"):
        leak_paths.analyse(folder, tmp_path / "out", print, init)


def test_mismatch_sample_fails(tmp_path):
    folder, init = run_folder(tmp_path, mismatch="1")
    with pytest.raises(PathError, match="mismatch sample"):
        leak_paths.analyse(folder, tmp_path / "out", print, init)
