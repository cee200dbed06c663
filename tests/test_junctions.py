# Junctions of the schematic twin against Magic's extraction

import re
import subprocess
from pathlib import Path

import pytest

from ottprim import kit, library, spice
from ottprim.blocks import quadrupler
from ottprim.checks.junctions import (TOLERANCE, JunctionError, check, compare, devices, main, net_totals,
                                      spice_number)
from ottprim.primitives import junctions, mosrows

CASES = Path(__file__).parent / "cases" / "junctions"


def twin(cell: str) -> str:
    # Render a library cell's or a block cell's twin as the build does
    if cell in library.CELLS:
        entry = library.CELLS[cell]
        return spice.render(entry.template, **entry.params)
    return quadrupler.netlist(cell)


def write(tmp_path, name: str, text: str) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def scaled(text: str, net: str, factor: float) -> str:
    # Scale every junction area on one net, so that the net's total moves by the factor
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("X"):
            for position, key in ((1, "ad"), (3, "as")):
                if fields[position] == net:
                    value = next(field for field in fields if field.startswith(f"{key}="))
                    line = line.replace(f" {value} ", f" {key}={float(value[3:]) * factor!r} ")
        lines.append(line)
    return "\n".join(lines) + "\n"


# Unit junctions from the drawn strips

def test_two_finger_unit_sums_both_extracted_fingers():
    print("library pair unit: Magic gives each 6 um finger ad 0.87, as 1.74, pd 6.29, ps 12.58")
    found = junctions.unit(6.0, 0.3, 2)
    assert found == junctions.Junctions(drain_area=2 * 0.87, source_area=2 * 1.74, drain_perimeter=2 * 6.29,
                                        source_perimeter=2 * 12.58)


def test_one_finger_unit_has_an_end_strip_on_each_side():
    print("bias mirror unit: Magic gives each 16 um finger ad and as 4.64, pd and ps 32.58")
    assert junctions.unit(16.0, 2.0, 1) == junctions.Junctions(4.64, 4.64, 32.58, 32.58)


def test_length_leaves_the_strips_alone():
    print("the same finger at three lengths")
    assert junctions.unit(30.0, 0.3, 2) == junctions.unit(30.0, 1.0, 2) == junctions.unit(30.0, 2.0, 2)


def test_a_change_of_spacing_reaches_the_junctions(monkeypatch):
    print("end strips 50 nm wider through mosrows' diffusion margin")
    before = junctions.unit(10.0, 0.3, 2)
    monkeypatch.setattr(mosrows, "DIFF_MARGIN", mosrows.DIFF_MARGIN + 10)
    after = junctions.unit(10.0, 0.3, 2)
    assert after.drain_area == before.drain_area
    assert after.source_area == pytest.approx(before.source_area + 2 * 0.05 * 10.0)
    assert after.source_perimeter == pytest.approx(before.source_perimeter + 4 * 0.05)


@pytest.mark.parametrize("w, l, fingers, message", [
    (6.0, 0.3, 3, "one or two fingers, not 3"),
    (6.0, 0.3, 0, "one or two fingers, not 0"),
    (6.0, 0.3, True, "one or two fingers, not True"),
    (6.0, 0.3, "2", "one or two fingers, not '2'"),
    ("6", 0.3, 2, "finger w '6' is not a number"),
    (6.0, None, 2, "finger l None is not a number"),
    (1.9, 0.3, 2, "finger width 1.9 um is below 2 um"),
    (6.001, 0.3, 2, "not on the 5 nm grid"),
    (6.0, 0.2, 1, "below 0.25 um"),
], ids=["three", "zero", "bool", "text_fingers", "text_width", "no_length", "narrow", "off_grid", "short"])
def test_garbled_size_is_refused(w, l, fingers, message):
    print(f"refusing w={w!r} l={l!r} fingers={fingers!r}")
    with pytest.raises(ValueError, match=message):
        junctions.unit(w, l, fingers)


# The twin against the committed extraction

@pytest.mark.parametrize("cell", ["nfet_pair", "mirror", "quadrupler"])
def test_twin_matches_the_extracted_fixture(tmp_path, cell):
    print(f"{cell}: twin against {CASES / (cell + '.spice')}")
    rows = check(write(tmp_path, "twin.spice", twin(cell)), CASES / f"{cell}.spice", cell)
    for row in rows:
        print(f"  {row.model} {row.net}: twin {row.schematic}, extracted {row.extracted}")
    assert rows and all(row.passed for row in rows)


def test_fixture_covers_the_core_and_the_drive():
    print("nets of the top pairs, doublers, bias mirror, buffers and the p-channel follower load")
    totals = net_totals(devices((CASES / "quadrupler.spice").read_text(), "quadrupler"))
    models = {model.removeprefix("sky130_fd_pr__") for model, _ in totals}
    nets = {net for _, net in totals}
    assert models == {"nfet_01v8", "pfet_01v8_lvt"}
    assert {"outp", "xcore_s_a", "xcore_d_a", "xcore_xbias_q1", "xdrive_i_p"} <= nets


def test_dummies_are_left_out():
    print("a dummy with every terminal on vss adds nothing")
    text = ".subckt top a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=6 l=0.3\n" \
           "X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 as=515.03998 pd=60.58 ps=3.60014k w=30 l=0.3\n.ends top\n"
    assert net_totals(devices(text, "top")) == {("sky130_fd_pr__nfet_01v8", "a"): (1.0, 3.0),
                                                ("sky130_fd_pr__nfet_01v8", "vss"): (2.0, 4.0)}


def test_the_twin_without_junctions_fails(tmp_path):
    print("the pair's twin as it was, with no ad, as, pd or ps")
    old = twin("nfet_pair").replace(" ad=1.74 as=3.48 pd=12.58 ps=25.16", "")
    with pytest.raises(JunctionError, match="MOS card XA0 has no ad, as, pd, ps"):
        check(write(tmp_path, "old.spice", old), CASES / "nfet_pair.spice", "nfet_pair")


@pytest.mark.parametrize("factor, passes", [
    (1 + 0.5 * TOLERANCE, True), (1 + 2 * TOLERANCE, False),
    (1 - 0.5 * TOLERANCE, True), (1 - 2 * TOLERANCE, False),
], ids=["extracted_within_above", "extracted_past_above", "extracted_within_below", "extracted_past_below"])
def test_one_nets_area_either_side_of_the_tolerance(tmp_path, factor, passes):
    print(f"the pair's extracted junction area on da scaled by {factor:.6f}")
    extracted = write(tmp_path, "extracted.spice", scaled((CASES / "nfet_pair.spice").read_text(), "da", factor))
    rows = {row.net: row for row in check(write(tmp_path, "twin.spice", twin("nfet_pair")), extracted, "nfet_pair")}
    assert rows["s"].passed and rows["db"].passed
    assert rows["da"].passed is passes


def test_the_tolerance_reads_alike_in_both_orders():
    print("twin above the extraction and the extraction above the twin")
    twin_high = compare({("m", "a"): (1.0 + 2 * TOLERANCE, 1.0)}, {("m", "a"): (1.0, 1.0)})
    extracted_high = compare({("m", "a"): (1.0, 1.0)}, {("m", "a"): (1.0 + 2 * TOLERANCE, 1.0)})
    assert not twin_high[0].passed and not extracted_high[0].passed
    twin_perimeter = compare({("m", "a"): (1.0, 1.0)}, {("m", "a"): (1.0, 1.0 - 2 * TOLERANCE)})
    assert not twin_perimeter[0].passed


def test_a_net_on_one_side_only_fails():
    print("a net that the extraction has and the twin lacks, and the other way round")
    rows = compare({("m", "a"): (1.0, 2.0)}, {("m", "b"): (1.0, 2.0)})
    assert [(row.net, row.passed) for row in rows] == [("a", False), ("b", False)]


# Missing and garbled input

def test_missing_file_fails(tmp_path, capsys):
    print("no extracted netlist")
    twin_path = write(tmp_path, "twin.spice", twin("nfet_pair"))
    assert main(["--schematic", str(twin_path), "--extracted", str(tmp_path / "none.spice"), "nfet_pair"]) == 1
    assert "FAIL junctions nfet_pair: no extraction netlist at" in capsys.readouterr().out


def test_main_passes_on_the_fixture_and_says_so(tmp_path, capsys):
    print("the command line on the library mirror")
    twin_path = write(tmp_path, "twin.spice", twin("mirror"))
    assert main(["--schematic", str(twin_path), "--extracted", str(CASES / "mirror.spice"), "mirror"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "junctions mirror: 5 of 5 nets agree" in output


def test_main_fails_on_a_mismatch(tmp_path, capsys):
    print("the command line on a pair whose extracted da drain is 1 % larger")
    text = scaled((CASES / "nfet_pair.spice").read_text(), "da", 1.01)
    extracted = write(tmp_path, "extracted.spice", text)
    twin_path = write(tmp_path, "twin.spice", twin("nfet_pair"))
    assert main(["--schematic", str(twin_path), "--extracted", str(extracted), "nfet_pair"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "FAIL junctions nfet_pair: sky130_fd_pr__nfet_01v8 on da" in output
    assert "2 of 3 nets agree" in output


@pytest.mark.parametrize("text, message", [
    (".subckt top a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=abc as=1 pd=1 ps=1 w=6 l=0.3\n.ends top\n",
     "'abc' is not a number"),
    (".subckt top a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 w=6 l=0.3\n.ends top\n", "has no ps"),
    (".subckt top a g vss\nX0 a g vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=6 l=0.3\n.ends top\n",
     "needs drain, gate, source and body, found 3"),
    (".subckt top a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=-1 as=1 pd=1 ps=1 w=6 l=0.3\n.ends top\n",
     "negative junction"),
    (".subckt top a g vss\nM0 a g vss vss nfet ad=1 as=1 pd=1 ps=1\n.ends top\n", "written as M is not read"),
    (".subckt top a g vss\nX0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=6 l=0.3\n", "never closed"),
    (".subckt other a\nX0 a a a a sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=6 l=0.3\n.ends other\n", "no subcircuit top"),
    (".subckt top a\nR0 a b 1k\n.ends top\n", "holds no MOS device"),
    (".subckt top a\nX1 a inner\n.ends top\n.subckt inner p q\n.ends inner\n", "1 nets for subcircuit inner of 2 ports"),
    (".subckt top a\nX1 a top\n.ends top\n", "calls itself"),
    (".include models.spice\n.subckt top a\n.ends top\n", ".include is not read here"),
    ("X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=6 l=0.3\n", "outside every subcircuit"),
    ("", "no subcircuit top"),
], ids=["garbled_value", "missing_ps", "three_nets", "negative", "m_card", "unclosed", "wrong_cell", "no_mos",
        "port_count", "recursion", "include", "outside", "empty"])
def test_garbled_netlist_fails(text, message):
    print(f"refusing: {message}")
    with pytest.raises(JunctionError, match=message):
        devices(text, "top")


@pytest.mark.parametrize("text, value", [("4.35", 4.35), ("3.60014k", 3600.14), ("1meg", 1e6), ("2u", 2e-6), ("1e-3", 1e-3)])
def test_numbers_with_scale_suffixes(text, value):
    print(f"reading {text}")
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2.3", "k", "4.35x", ""])
def test_garbled_numbers_fail(text):
    print(f"refusing the number {text!r}")
    with pytest.raises(JunctionError, match="is not a number"):
        spice_number(text)


# How the kit's models read junctions with nf = 2

# One finger of each device as Magic extracts it: w, l, body and gate bias, ad, as, pd and ps
FINGERS = {
    "nfet_01v8": (30.0, 0.3, "0", "0", "ad=4.35 as=8.7 pd=30.29 ps=60.58"),
    "pfet_01v8_lvt": (4.0, 1.0, "vb", "vb", "ad=0.58 as=1.16 pd=4.29 ps=8.58"),
}


def capacitance_deck(device: str) -> str:
    # Drive the drain, then the source, of three devices: nf = 2 with totals, two fingers, nf = 2 bare
    w, l, body, gate, finger = FINGERS[device]
    total = junctions.unit(w, l, 2)
    cards = {"total": f"w={2 * w} l={l} nf=2 ad={total.drain_area} as={total.source_area} "
                      f"pd={total.drain_perimeter} ps={total.source_perimeter}",
             "fingers": f"w={w} l={l} {finger}",
             "bare": f"w={2 * w} l={l} nf=2"}
    lines = ["* drain and source capacitance of one unit", *kit.model_lines("tt"), "Vb vb 0 dc 1.8"]
    for side, (drain_ac, source_ac) in (("drain", (1, 0)), ("source", (0, 1))):
        for name, card in cards.items():
            node = f"{side}_{name}"
            lines += [f"Vd_{node} d_{node} 0 dc 0.9 ac {drain_ac}", f"Vs_{node} s_{node} 0 dc 0.3 ac {source_ac}"]
            copies = 2 if name == "fingers" else 1
            lines += [f"X{index}_{node} d_{node} {gate} s_{node} {body} sky130_fd_pr__{device} {card}" for index in range(copies)]
    lines += [".control", "set num_threads=1", "ac lin 1 1e8 1e8"]
    for side, probe in (("drain", "vd"), ("source", "vs")):
        for name in cards:
            lines.append(f"let c_{side}_{name} = -imag(i({probe}_{side}_{name})) / (2 * pi * 1e8) * 1e15")
            lines.append(f"print c_{side}_{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device", list(FINGERS))
def test_ngspice_reads_nf_totals_as_the_sum_of_the_fingers(tmp_path, device):
    deck = tmp_path / "deck.sp"
    deck.write_text(capacitance_deck(device))
    print(f"running ngspice on {device} at tt", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)
    values = {name: float(value) for name, value in re.findall(r"^c_(\w+) = (\S+)", done.stdout, re.M)}
    assert done.returncode == 0 and len(values) == 6, done.stdout[-2000:] + done.stderr[-2000:]
    for side in ("drain", "source"):
        print(f"{side}: nf = 2 with totals {values[f'{side}_total']:.3f} fF, two fingers {values[f'{side}_fingers']:.3f} fF, "
              f"nf = 2 bare {values[f'{side}_bare']:.3f} fF")
        assert values[f"{side}_total"] == pytest.approx(values[f"{side}_fingers"], rel=1e-4)
        assert values[f"{side}_bare"] < 0.9 * values[f"{side}_total"]
