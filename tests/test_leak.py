# Leak by device group

import json
import math
import shutil
from pathlib import Path

import pytest

from ottprim.analysis import leak
from ottprim.analysis.leak import LeakError
from test_step_study import POST, data, fake_ngspice, folder, write

# One device or chain of each group, as Magic writes them
NETLIST = """\
* quadrupler, extracted by Magic
.subckt quadrupler inp inn outp outn ibias vdd vss
X0 net_97_22_63_75 xdrive_q_p vss sky130_fd_pr__res_high_po_2p85 l=50
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=547.52002 ps=3.83806k w=5 l=0.6
X2 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X3 xcore_s_b tbn outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X4 xcore_s_a dan xcore_d_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X5 tail_i ip xdrive_i_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X6 dan xdrive_i_n sky130_fd_pr__cap_mim_m3_1 l=19.2 w=19.2
X7 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 net_3_46_99_99 ibias vss sky130_fd_pr__res_high_po_0p35 l=20
X9 net_3_46_99_99 iref vss sky130_fd_pr__res_high_po_0p35 l=20
X10 vdd net_97_22_63_75 vss sky130_fd_pr__res_high_po_2p85 l=50
X11 xdrive_gbias xdrive_follower_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X12 net_20_24_58_25 tap vss sky130_fd_pr__res_high_po_1p41 l=46.18
X13 net_20_24_58_25 xdrive_gbias vss sky130_fd_pr__res_high_po_1p41 l=46.18
Cw0 dan dap 4.83156e-15
.ends quadrupler
"""

GROUPS = {"X0": "resistors", "X1": "dummies", "X2": "bias", "X3": "top_pairs", "X4": "doublers", "X5": "buffer_pairs",
          "X6": "mim", "X7": "dummies", "X8": "bias", "X9": "bias", "X10": "resistors", "X11": "bias",
          "X12": "resistors", "X13": "resistors"}


def classified(text=NETLIST):
    return {device.name: device.group for device in leak.classify(leak.parse(text))}


def test_each_device_falls_in_its_group():
    print("classifying one device or chain of each group")
    assert classified() == GROUPS


@pytest.mark.parametrize("line", [
    "X20 outp tap xdrive_i_p vss sky130_fd_pr__nfet_01v8 w=30 l=0.3",
    "X20 tail_i qp xdrive_i_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.6",
    "X20 xcore_s_a tbp outp vss sky130_fd_pr__nfet_01v8 w=30 l=0.3",
    "X20 xcore_d_a iref outp vss sky130_fd_pr__nfet_01v8 w=16 l=2",
    "X20 net_1_2 net_1_2b vss sky130_fd_pr__res_high_po_1p41 l=46.18\nX21 net_1_2 net_1_2b vss sky130_fd_pr__res_high_po_1p41 l=46.18",
    "X20 vdd vss vss sky130_fd_pr__res_high_po_1p41 l=42",
])
def test_a_device_in_no_group_fails(line):
    print(f"a device outside every group: {line.splitlines()[0]}")
    with pytest.raises(LeakError, match="fall in no group"):
        classified(NETLIST.replace("Cw0", line + "\nCw0"))


@pytest.mark.parametrize("change, message", [
    (("X3 xcore_s_b tbn outp vss", "X3 xcore_s_b tbn outp"), "takes 4 nets"),
    (("w=30 l=0.3\nX4", "w=30 l=0.3\n+ nf=2\nX4"), "continues"),
    (("sky130_fd_pr__cap_mim_m3_1 l=2", "sky130_fd_pr__cap_mim_m3_9 l=2"), "not a kit device"),
    (("l=50\nX1", "l=50 m=2\nX1"), "already sets"),
    (("l=50\nX1", "l=fifty\nX1"), "not a parameter"),
    (("Cw0 dan dap 4.83156e-15", "M1 dan dap vss vss nshort"), "not a device"),
    ((".ends quadrupler", ""), "no closed subcircuit"),
    (("* quadrupler", ".include models.spice"), "outside the subcircuit"),
    ((".ends quadrupler", ".ends quadrupler\n.subckt other a b\n.ends"), "second subcircuit"),
])
def test_a_garbled_netlist_fails(change, message):
    print(f"garbled netlist, expecting {message!r}")
    with pytest.raises(LeakError, match=message):
        classified(NETLIST.replace(*change))


def test_an_empty_netlist_fails():
    with pytest.raises(LeakError, match="no device"):
        classified(".subckt quadrupler a b\nCw0 a b 1e-15\n.ends\n")


def test_silencing_keeps_the_group_and_the_order():
    devices = leak.classify(leak.parse(NETLIST))
    kept = leak.silence(NETLIST, devices, "top_pairs")
    lines, before = kept.splitlines(), NETLIST.splitlines()
    assert len(lines) == len(before)
    for line, original in zip(lines, before):
        if line.startswith("X3 "):
            assert line == original
        elif line.startswith("X"):
            assert line == original + " mult=1e12"
        else:
            assert line == original
    assert leak.silence(NETLIST, devices, "all") == NETLIST
    assert leak.silence(NETLIST, devices, "none").count("mult=1e12") == len(GROUPS)
    assert leak.silence(NETLIST.replace("\n", "\r\n"), devices, "none").count(" mult=1e12\r\n") == len(GROUPS)
    with pytest.raises(LeakError, match="no group"):
        leak.silence(NETLIST, devices, "gates")


# Kit check

KIT = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
+ swx_vth = {sw_vth0*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_mc}
* + deltox = sw_mm_tox*AGAUSS(0,1.0,1)*mult
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
rbody r0 r1 r = {rsh*(1+sw_mm*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
.ends sky130_fd_pr__res_high_po
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=1.41 mult=mult
.ends sky130_fd_pr__res_high_po_1p41
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
.param carea = {ca*w*l*(1+AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(w*l*mult))}
c1 c0 c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
"""
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_1"}


def kit(tmp_path: Path, text: str) -> str:
    (tmp_path / "models").mkdir(exist_ok=True)
    (tmp_path / "models" / "inner.spice").write_text(text)
    (tmp_path / "models" / "all.spice").write_text('.include "inner.spice"\n')
    return f".include {tmp_path / 'models' / 'all.spice'}\n.include cells.spice\n"


def test_the_kit_uses_mult_only_in_mismatch_terms(tmp_path):
    print("a kit whose mult divides each mismatch draw and nothing else")
    terms = leak.check_kit(kit(tmp_path, KIT), tmp_path, MODELS)
    assert [len(terms[model]) for model in sorted(MODELS)] == [1, 1, 1]
    assert terms["sky130_fd_pr__res_high_po_1p41"][0].endswith("inner.spice:8")


@pytest.mark.parametrize("change, message", [
    (("l={l} w={w}\n", "l={l} w={w} m={mult}\n"), "outside a mismatch term"),
    (("/sqrt(w*l*mult))}\n.ends sky130_fd_pr__res_high_po\n", "/sqrt(w*l))}\n.ends sky130_fd_pr__res_high_po\n"),
     "divides no mismatch draw"),
    (("sky130_fd_pr__res_high_po l=l w=1.41 mult=mult", "sky130_fd_pr__res_high_po l=l w=1.41 mult=2*mult"),
     "outside a mismatch term"),
    ((".subckt sky130_fd_pr__cap_mim_m3_1", ".subckt sky130_fd_pr__cap_mim_m3_2"), "no subcircuit"),
])
def test_a_kit_that_uses_mult_elsewhere_fails(tmp_path, change, message):
    print(f"kit changed, expecting {message!r}")
    with pytest.raises(LeakError, match=message):
        leak.check_kit(kit(tmp_path, KIT.replace(*change)), tmp_path, MODELS)


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(LeakError, match="missing"):
        leak.check_kit(f".include {tmp_path / 'none.spice'}\n", tmp_path, MODELS)


# Samples

VALUES = "row,where,value,unit,netlist\n" + "".join(
    f"{row},{corner} sample {sample},{value + step},dBc,layout\n"
    for row, corner, sample, value in [("mc_hrr_f0", "tt", 1, 30.0), ("mc_hrr_f0", "tt", 2, 24.0), ("mc_hrr_f0", "tt", 3, 27.0),
                                       ("mc_hrr_3f0_tt", "tt", 1, 33.0), ("mc_hrr_3f0_tt", "tt", 2, 35.0),
                                       ("mc_hrr_3f0_tt", "tt", 3, 31.0)]
    for step in (3.0, 0.0, 2.0)) + "hrr_f0,tt,40.0,dBc,layout\n"


def values(tmp_path: Path, text=VALUES) -> Path:
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_samples_of_unequal_values_in_both_orders(tmp_path, order):
    lines = VALUES.splitlines()
    read = leak.read_values(values(tmp_path, "\n".join([lines[0], *lines[1:][::order]]) + "\n"))
    assert leak.worst_samples(read, "mc_hrr_f0", "tt", 2) == [(2, 24.0), (3, 27.0)]
    assert leak.worst_samples(read, "mc_hrr_3f0_tt", "tt", 1) == [(3, 31.0)]
    print("the worst by 3f0 joins the worst by f0 once")
    assert leak.choose(read, ("tt",), by_f0=2, by_3f0=1) == [("tt", 2), ("tt", 3)]
    assert leak.choose(read, ("tt",), by_f0=1, by_3f0=2) == [("tt", 2), ("tt", 3), ("tt", 1)]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(LeakError, match="no values"):
        leak.read_values(tmp_path / "none.csv")
    with pytest.raises(LeakError, match="reads 'high'"):
        leak.read_values(values(tmp_path, VALUES.replace("24.0", "high")))
    with pytest.raises(LeakError, match="not sign-off's"):
        leak.read_values(values(tmp_path, "name,value\nmc_hrr_f0,20\n"))
    read = leak.read_values(values(tmp_path))
    with pytest.raises(LeakError, match="fewer than 4"):
        leak.worst_samples(read, "mc_hrr_f0", "tt", 4)
    with pytest.raises(LeakError, match="no rows"):
        leak.choose(read, ("ff_cold_rchigh",))


# Sums and the largest group

def test_root_sum_square_against_a_hand_value():
    # 0.25 + (4 - 0.25) + (1 - 0.25) = 4.75, whose root is 2.1794
    groups = dict(buffer_pairs=2.0, top_pairs=1.0, doublers=0.5, bias=0.5, resistors=0.5, mim=0.5)
    assert leak.leak_rss(groups, 0.5) == pytest.approx(2.1794, abs=1e-4)
    assert leak.leak_rss(dict(groups, doublers=0.4), 0.5) == pytest.approx(math.sqrt(4.75 - 0.09), abs=1e-9)
    print("groups that read below the floor in sum have no root sum square")
    with pytest.raises(LeakError, match="below the floor"):
        leak.leak_rss(dict(buffer_pairs=0.1, top_pairs=0.1), 0.5)


def test_phasor_sum_takes_the_floor_once():
    floor = complex(0.1, 0.0)
    groups = dict(buffer_pairs=complex(1.1, 0.0), top_pairs=complex(0.1, 1.0), doublers=floor)
    assert leak.phasor_sum(groups, floor) == pytest.approx(complex(1.1, 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_group_of_unequal_shares_in_both_orders(order):
    shares = list(zip(leak.GROUPS, [1.2, 1.9, 0.7, 0.5, 0.6, 0.5]))[::order]
    assert leak.largest_group(dict(shares)) == "top_pairs"
    shares = list(zip(leak.GROUPS, [1.9, 1.2, 1.95, 0.5, 0.6, 0.5]))[::order]
    assert leak.largest_group(dict(shares)) == "doublers"
    print("equal shares give the first group in table order")
    assert leak.largest_group(dict(list(zip(leak.GROUPS, [1.0, 1.0, 0.5, 0.5, 0.5, 0.5]))[::order])) == "buffer_pairs"
    with pytest.raises(LeakError, match="no group"):
        leak.largest_group({})


# Records and tables

def record(corner, sample, group, f0, third=0.5, output=50.0, settled=True):
    amplitudes, phasors = [], []
    for amplitude in (100.0, 400.0):
        amplitudes.append(dict(amplitude_mv=amplitude, out_4f0_mv=output, hrr_f0_db=20 * math.log10(output / f0),
                               hrr_2f0_db=30.0, hrr_3f0_db=20 * math.log10(output / third), out_f0_mv=f0, out_3f0_mv=third))
        phasors.append(dict(amplitude_mv=amplitude, f0=[f0, 0.0], **{"3f0": [0.0, third]}))
    return dict(corner=corner, sample=sample, group=group, settled=settled, commit="abc1234", amplitudes=amplitudes,
                phasors=phasors)


def study(tmp_path: Path, leave_out=(), **changed) -> Path:
    shares = dict(all=2.5, none=0.1, buffer_pairs=2.0, top_pairs=1.2, doublers=0.8, bias=0.1, resistors=0.1, mim=0.1)
    for sample in (6, 25):
        for group, f0 in shares.items():
            if group in leave_out:
                continue
            folder = tmp_path / f"tt_sample_{sample}" / group
            folder.mkdir(parents=True)
            (folder / "leak.json").write_text(json.dumps(record("tt", sample, group, f0, **changed.get(group, {}))))
    return tmp_path


def test_decibels_show_no_negative_zero():
    assert [leak.decibels(value) for value in (-0.04, 0.04, -0.06, 12.27)] == ["+0.0", "+0.0", "-0.1", "+12.3"]


def test_a_table_of_each_harmonic_and_the_4f0(tmp_path):
    rows = leak.sample_order(leak.points(leak.load(study(tmp_path))))
    assert [(row["sample"], row["amplitude_mv"]) for row in rows] == [(6, 100.0), (6, 400.0), (25, 100.0), (25, 400.0)]
    f0, third, output = leak.tables(rows, "99219a0")
    assert f0[0].startswith("| hrr at 99219a0 | all | none | buffer input pairs |")
    assert len(f0) == len(third) == len(output) == 6
    # Root sum square: 0.01 + 3.99 + 1.43 + 0.63 = 6.06, root 2.462, against 2.5
    assert "| 2.46 (-0.1 dB) |" in f0[2]
    assert f0[2].endswith("| buffer input pairs |")
    assert "| 2.00 (28.0) |" in f0[2]
    assert output[2] == "| tt sample 6, 100 mV | " + " | ".join(["50.0"] * 8) + " |"


@pytest.mark.parametrize("leave_out, changed, message", [
    (("mim",), {}, "no run of mim"),
    ((), dict(doublers=dict(settled=False)), "failed the settling check"),
])
def test_a_study_missing_a_run_or_with_an_unsettled_run_fails(tmp_path, leave_out, changed, message):
    with pytest.raises(LeakError, match=message):
        leak.points(leak.load(study(tmp_path, leave_out, **changed)))


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(LeakError, match="no leak runs"):
        leak.load(tmp_path)
    folder = tmp_path / "tt_sample_6" / "all"
    folder.mkdir(parents=True)
    (folder / "leak.json").write_text("{ not json")
    with pytest.raises(LeakError, match="not a leak record"):
        leak.load(tmp_path)
    broken = record("tt", 6, "all", 2.5)
    del broken["phasors"]
    (folder / "leak.json").write_text(json.dumps(broken))
    with pytest.raises(LeakError, match="not a leak record"):
        leak.load(tmp_path)


DOC = """\
## Mismatch

### Leak by device group

| group | devices |
|---|---|
| top pairs | 32 |

| hrr at 99219a0 | b |
|---|---|
| 1 | 2 |

More text.

| hrr at 99219a0 |
|---|

| hrr at 99219a0 |
|---|

### Next

| hrr at kept |
|---|
"""


def test_the_doc_takes_the_tables_in_order(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(DOC)
    leak.write_doc(path, [["| hrr at x |", "|---|"], ["| hrr at y |", "|---|", "| 3 |"], ["| hrr at z |"]])
    text = path.read_text()
    assert "| top pairs | 32 |\n\n| hrr at x |\n|---|\n\nMore text.\n\n| hrr at y |\n|---|\n| 3 |\n\n| hrr at z |\n\n" \
           "### Next\n\n| hrr at kept |" in text
    print("a doc without the subsection or with another count of tables fails")
    path.write_text(DOC.replace("| hrr at 99219a0 |\n|---|\n\n###", "###"))
    with pytest.raises(LeakError, match="2 tables"):
        leak.write_doc(path, [["| x |"], ["| y |"], ["| z |"]])
    path.write_text(DOC.replace("### Leak by device group", "### Leak"))
    with pytest.raises(LeakError, match="0 headings"):
        leak.write_doc(path, [["| x |"]])
    with pytest.raises(LeakError, match="no doc"):
        leak.write_doc(tmp_path / "none.md", [["| x |"]])


# Reruns

def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(LeakError, match="no run folder"):
        leak.run_all(tmp_path / "hrr", [("tt", 6)], ["all"], tmp_path / "out", 1, print)
    (tmp_path / "hrr").mkdir()
    with pytest.raises(LeakError, match="tt_sample_6"):
        leak.run_all(tmp_path / "hrr", [("tt", 6)], ["all"], tmp_path / "out", 1, print)
    with pytest.raises(LeakError, match="no run.sp"):
        leak.rerun(tmp_path / "hrr", "all", tmp_path / "out", print)


def signed(run: Path, netlist=NETLIST) -> Path:
    (run / "cells.spice").write_text(netlist)
    return run


def test_a_rerun_silences_every_other_group_and_sets_hsa(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, data())
    run = signed(folder(tmp_path / "job"))
    record = leak.rerun(run, "doublers", tmp_path / "out", print)
    assert record["settled"] and record["kept"] == 1 and record["devices"] == len(GROUPS)
    cells = (tmp_path / "out" / "cells.spice").read_text()
    assert cells.count("mult=1e12") == len(GROUPS) - 1
    assert "set ngbehavior=hsa" in (tmp_path / "out" / "run.log").read_text()
    [low, high] = record["amplitudes"]
    assert low["out_f0_mv"] == pytest.approx(0.6, rel=1e-3)
    assert abs(complex(*record["phasors"][1]["f0"])) == pytest.approx(high["out_f0_mv"], rel=1e-4)
    print("a second call with the same inputs keeps the run")
    assert leak.rerun(run, "doublers", tmp_path / "out", print)["stamp"] == record["stamp"]


def test_the_silenced_rerun_needs_the_corners_nominal_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, data())
    run = signed(folder(tmp_path / "job"))
    with pytest.raises(LeakError, match="can't be read"):
        leak.rerun(run, "none", tmp_path / "out", print)
    print("a nominal run beside the sample that reads as the silenced rerun")
    (run.parent / "ss_hot_rclow").mkdir()
    shutil.copyfile(tmp_path / "out" / "post.log", run.parent / "ss_hot_rclow" / "post.log")
    assert leak.rerun(run, "none", tmp_path / "out", print)["kept"] == 0


@pytest.mark.parametrize("scale, fails", [(1.0009, False), (1.0011, True), (0.9991, False), (0.9989, True)])
def test_a_phasor_must_read_as_the_post_scripts_figure(tmp_path, scale, fails):
    print(f"the post script's f0 {scale:g} times the phasor's")
    path = write(tmp_path / "hrr.txt", data())
    printed = [dict(out_f0_mv=0.6 * scale, out_3f0_mv=0.4)] * 2
    if fails:
        with pytest.raises(LeakError, match="the f0 phasor reads"):
            leak.tones(path, POST.split(), printed)
    else:
        [low, high] = leak.tones(path, POST.split(), printed)
        assert abs(complex(*high["3f0"])) == pytest.approx(0.4, rel=1e-6)
    with pytest.raises(LeakError, match="2 amplitudes"):
        leak.tones(path, POST.split(), printed[:1])


def test_a_rerun_of_a_nominal_folder_fails(tmp_path):
    run = signed(folder(tmp_path / "job", name="tt", switch=0))
    with pytest.raises(LeakError, match="nominal"):
        leak.rerun(run, "all", tmp_path / "out", print)


def signed_figures(path: Path, f0_db=24.0, output=50.0) -> Path:
    path.write_text(f"amplitude_mv = 100\nout_4f0_mv = {output}\nhrr_f0_db = {f0_db}\nhrr_2f0_db = 30.0\nhrr_3f0_db = 31.0\n")
    return path


UNCHANGED = dict(folder="tt_sample_6", group="all", settled=True,
                 amplitudes=[dict(amplitude_mv=100.0, out_4f0_mv=50.0, hrr_f0_db=24.0, hrr_2f0_db=30.0, hrr_3f0_db=31.0)])


@pytest.mark.parametrize("offset_db, scale, fails", [(0.0009, 1.0, False), (0.0011, 1.0, True), (-0.0011, 1.0, True),
                                                     (0.0, 1 + 0.9e-5, False), (0.0, 1 + 1.1e-5, True)])
def test_the_unchanged_rerun_must_give_signoffs_figures(tmp_path, offset_db, scale, fails):
    print(f"sign-off's f0 HRR {offset_db:+g} dB and 4f0 times {scale:.7f} from the rerun's")
    path = signed_figures(tmp_path / "post.log", 24.0 + offset_db, 50.0 * scale)
    if fails:
        with pytest.raises(LeakError, match="differs from sign-off's sample run"):
            leak.check_reproduction(UNCHANGED, path, print)
    else:
        leak.check_reproduction(UNCHANGED, path, print)


@pytest.mark.parametrize("offset_db, fails", [(0.009, False), (0.011, True)])
def test_the_silenced_run_must_give_the_nominal_runs_figures(tmp_path, offset_db, fails):
    path = signed_figures(tmp_path / "post.log", 24.0 + offset_db)
    silenced = dict(UNCHANGED, group="none")
    if fails:
        with pytest.raises(LeakError, match="nominal run"):
            leak.check_reproduction(silenced, path, print, leak.NOMINAL_DB, leak.NOMINAL_FRACTION, "nominal")
    else:
        leak.check_reproduction(silenced, path, print, leak.NOMINAL_DB, leak.NOMINAL_FRACTION, "nominal")


def test_missing_or_garbled_signoff_figures_fail(tmp_path):
    with pytest.raises(LeakError, match="can't be read"):
        leak.check_reproduction(UNCHANGED, tmp_path / "none.log", print)
    (tmp_path / "post.log").write_text("amplitude_mv = 100\nout_4f0_mv = 50.0\n")
    with pytest.raises(LeakError, match="holds no hrr_f0_db"):
        leak.check_reproduction(UNCHANGED, tmp_path / "post.log", print)
    (tmp_path / "post.log").write_text("amplitude_mv = 100\nout_4f0_mv = fifty\n")
    with pytest.raises(LeakError, match="can't be read"):
        leak.check_reproduction(UNCHANGED, tmp_path / "post.log", print)
