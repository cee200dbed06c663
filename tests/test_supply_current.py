# Quadrupler supply current bench

import math

import numpy as np
import pytest

from ottprim.analysis import supply_current
from ottprim.analysis.second_run import run_text
from ottprim.analysis.supply_current import (COLUMNS, LEGS, TOLERANCE_UA, SupplyError, check_log, check_sum, deck,
                                              means, read, residual, vectors, worst)
from ottprim.blocks import quadrupler
from ottprim.primitives.mirror import MirrorSize

# 100 samples a period keeps the tests fast; the bench writes 800
STEP = 200e-12
AMPLITUDES = (0.1, 0.2, 0.3, 0.4)
STEPS = (700e-9, 1000e-9, 1300e-9)
STOP = 1600e-9

# Branch currents in uA at tt, roughly as the bench reads them
BRANCHES = {"ibias_branch": 10.1, "sink_a": 121.0, "sink_b": 121.2, "buffer_i": 80.6, "buffer_q": 80.7, "reference": 20.2,
            "follower": 13.0}


def row(difference: float) -> dict:
    # Build one point whose total is the branches plus a difference
    point = {"amplitude_mv": 100.0, **BRANCHES}
    point["total"] = sum(BRANCHES.values()) + difference
    return point


def data_text(difference: float = 0.2, drop: str | None = None, garble: int | None = None) -> str:
    """A data file as the deck writes it, each branch a constant with a ripple of whole periods."""
    time = np.arange(round(STOP / STEP) + 1) * STEP
    amp = np.full_like(time, AMPLITUDES[0])
    for step, level in zip(STEPS, AMPLITUDES[1:]):
        amp[time >= step - 10e-12] = level
    ripple = np.sin(2 * math.pi * 4 * 50e6 * time)
    table = {"time": time}
    for name, value in BRANCHES.items():
        table[name] = (value * (1 + amp / 10) + ripple) * 1e-6
    table["total"] = sum(table[name] for name in BRANCHES) + difference * 1e-6 + 5e-6 * ripple
    table["amp"] = amp
    names = [name for name in ("time", *COLUMNS, "amp") if name != drop]
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names) for index in range(len(time))]
    if garble is not None:
        lines[garble] = lines[garble].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


def test_sum_check_passes_just_inside_its_tolerance():
    print(f"tolerance {TOLERANCE_UA} uA", flush=True)
    for difference in (TOLERANCE_UA - 0.01, -(TOLERANCE_UA - 0.01)):
        check_sum(row(difference), "tt")
        assert residual(row(difference)) == pytest.approx(difference)


def test_sum_check_fails_just_outside_its_tolerance():
    for difference in (TOLERANCE_UA + 0.01, -(TOLERANCE_UA + 0.01)):
        with pytest.raises(SupplyError, match=r"tt, 100 mV .* more than"):
            check_sum(row(difference), "tt")


def test_worst_corner_is_taken_in_either_order():
    low, high = row(0.0), row(0.0)
    high["total"] += 3.0
    first = [("tt", [low]), ("ff_cold_rclow", [high])]
    assert worst(first)[0] == "ff_cold_rclow"
    assert worst(list(reversed(first)))[0] == "ff_cold_rclow"


def test_worst_of_no_point_fails():
    with pytest.raises(SupplyError, match="no points"):
        worst([("tt", [])])


def test_means_take_the_hrr_windows():
    rows = means(read(data_text(0.2)))
    print(f"read {len(rows)} windows", flush=True)
    assert [round(point["amplitude_mv"]) for point in rows] == [100, 200, 300, 400]
    for amplitude, point in zip(AMPLITUDES, rows):
        for name, value in BRANCHES.items():
            assert point[name] == pytest.approx(value * (1 + amplitude / 10), abs=1e-6)
        assert residual(point) == pytest.approx(0.2, abs=1e-6)
        check_sum(point, "tt")


@pytest.mark.parametrize("name", ["sink_b", "total", "amp"])
def test_missing_column_fails(name):
    with pytest.raises(SupplyError, match=f"no column {name}"):
        read(data_text(drop=name))


def test_garbled_value_fails():
    with pytest.raises(SupplyError, match="line 1001 is not"):
        read(data_text(garble=1000))


def test_empty_data_fails():
    with pytest.raises(SupplyError, match="empty"):
        read("")


def test_branch_of_the_wrong_sign_fails():
    text = data_text()
    header, *lines = text.splitlines()
    position = header.split().index("reference")

    # Flip the sign of the reference leg on every line
    flipped = []
    for line in lines:
        fields = line.split()
        fields[position] = f"{-float(fields[position]):.9e}"
        flipped.append(" ".join(fields))
    with pytest.raises(SupplyError, match="reference has a mean of .* not positive"):
        means(read("\n".join([header, *flipped]) + "\n"))


@pytest.mark.parametrize("line", [
    "Error: no such vector @m.xdut.xcore.xbias.xm4_1_0.msky130_fd_pr__nfet_01v8[id]",
    "Error: RHS \"@m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]\" invalid",
    "doAnalyses: TRAN:  Timestep too small; time = 6.1e-07, timestep = 1.25e-22: trouble with node \"outp\"",
])
def test_error_line_in_the_log_fails(line):
    with pytest.raises(SupplyError, match="error line"):
        check_log(f"Note: Compatibility modes selected: hs a\n{line}\nNo. of Data Rows : 32030\n")


def test_clean_log_passes():
    check_log("Note: Compatibility modes selected: hs a\nNo. of Data Rows : 32030\n")


def test_unknown_corner_is_refused_before_any_run():
    with pytest.raises(SupplyError, match=r"unknown corner 'nocorner'.*tt, ss_hot_rclow"):
        supply_current.run("nocorner")


def test_deck_saves_every_cascode_of_the_mirror():
    text = deck()
    legs = quadrupler.CORE.bias.outputs
    saved = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith("save @m.")]
    # The mirror's input and every cascode, then the follower's four load devices
    assert len(saved) == sum(legs) + 1 + 4
    assert "save @m.xdut.xdrive.xfollower_load.xb1.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "save @m.xdut.xcore.xbias.xm3.msky130_fd_pr__nfet_01v8[id]" in text
    assert f"@m.xdut.xcore.xbias.xm4_5_{legs[4] - 1}.msky130_fd_pr__nfet_01v8[id]" in saved
    assert f"@m.xdut.xcore.xbias.xm4_5_{legs[4]}.msky130_fd_pr__nfet_01v8[id]" not in saved
    assert "linearize " + " ".join(COLUMNS) in text
    assert "tran 25p $&tstop 0 50p" in text


def test_deck_with_the_wrong_number_of_legs_fails():
    with pytest.raises(SupplyError, match="has 4 legs"):
        deck(MirrorSize(w=8.0, l=2.0, ratio=40, iref_ua=10.0, outputs=(12, 12, 8, 8)))


def test_device_names_reach_the_kit_devices_in_ngspice(tmp_path):
    """One short operating point: every vector the bench reads exists, and the branches close on the supply."""
    netlist = tmp_path / "quadrupler.spice"
    netlist.write_text(quadrupler.netlist("quadrupler"))
    found = vectors()
    sums = ["let branches = 0"] + [f"let branches = branches + {name}" for names in found.values() for name in names]
    point = "\n".join([
        "* supply current names at the operating point",
        "Xdut inp inn outp outn ibias vdd 0 quadrupler",
        "Vdd vdd 0 dc {vdd}",
        "Iref vdd ibias dc 10u",
        "Vinp inp 0 dc 1.2",
        "Vinn inn 0 dc 1.2",
        ".control",
        "op",
        *sums,
        "let closure = (branches + i(vdd)) * 1e9",
        "let input = " + found["ibias_branch"][0] + " * 1e6",
        'echo "closure_na = $&closure"',
        'echo "input_ua = $&input"',
        ".endc",
        ".end",
    ])
    print(f"operating point with {sum(len(names) for names in found.values())} device currents", flush=True)
    log, code, _ = run_text(point, [netlist])
    assert code == 0, log[-2000:]
    check_log(log)
    printed = dict(line.split(" = ") for line in log.splitlines() if line.startswith(("closure_na = ", "input_ua = ")))
    assert set(printed) == {"closure_na", "input_ua"}, log[-2000:]
    print(f"closure {printed['closure_na']} nA, input {printed['input_ua']} uA", flush=True)
    assert abs(float(printed["closure_na"])) < 1.0
    assert float(printed["input_ua"]) == pytest.approx(10.0, rel=1e-3)
    assert set(found) == {"ibias_branch", *LEGS, "follower"}
