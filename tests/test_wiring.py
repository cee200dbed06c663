# Wiring capacitance table on hand-written netlists

from pathlib import Path

import pytest

from ottprim.blocks import quadrupler
from ottprim.checks.wiring import BUFFERS, DRIVE, DRIVEN, DRIVER, GATES, WiringError, main, read_nets, spice_value

CASES = Path(__file__).parent / "cases" / "wiring"
CLEAN = CASES / "clean.spice"


def variant(tmp_path, extra=()):
    # Write the clean netlist with extra C lines before .ends
    lines = CLEAN.read_text().splitlines()
    lines[-1:-1] = [f"Cextra{index} {line}" for index, line in enumerate(extra)]
    path = tmp_path / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, path, *options):
    # Run the script and return its exit code and output
    code = main(["--netlist", str(path), *options])
    output = capsys.readouterr().out
    print(output)
    return code, output


def failures(output):
    # Collect the failed items, leaving out the count on the last line
    return [line for line in output.splitlines()[:-1] if line.startswith("FAIL ")]


def row(output, net):
    # Find a net's row in the printed table
    return next(line for line in output.splitlines() if line.startswith(f"| {net} |"))


def test_map_covers_every_gate_once():
    print("every core gate has one buffer output, and each buffer output drives two gates")
    assert sorted(DRIVER) == sorted(GATES)
    assert len(BUFFERS) == 4
    assert all(len(gates) == 2 for gates in DRIVEN.values())


def test_map_matches_the_drive_schematic():
    print("each gate's coupling array in the drive schematic hangs on the buffer output that the map gives it")
    body = quadrupler.netlist("drive").split("\n.subckt drive ", 1)[1].split("\n.ends drive")[0].splitlines()
    calls = {line.split()[0]: line.split()[1:] for line in body if line.startswith("X")}
    units = quadrupler.DRIVE.coupling.units
    arrays = {name for name in calls if name.startswith("Xcoupling_")}
    assert arrays == {f"Xcoupling_{gate}" for gate in DRIVER}
    for buffer, gates in DRIVEN.items():
        output = buffer.removeprefix(f"{DRIVE}_")
        for gate in gates:
            assert calls[f"Xcoupling_{gate}"][:units + 1] == [gate] * units + [output]


def test_clean_netlist_passes_and_sums_match_a_hand_calculation(capsys):
    print("clean netlist against sums worked out by hand")
    nets, count = read_nets(CLEAN)
    assert count == 26
    hand = {"tap": (30 + 1.5, 5 + 0.5), "tan": (31 + 1.5, 5.5), "dbp": (20 + 1, 0), "xdrive_i_p": (55 + 3, 0),
            "xdrive_q_p": (50, 5 + 0.5), "xcore_d_b": (200 + 10, 0), "outn": (10 + 5, 0)}
    for name, (counted, excluded) in hand.items():
        assert nets[name].counted == pytest.approx(counted * 1e-15, abs=1e-18), name
        assert nets[name].excluded == pytest.approx(excluded * 1e-15, abs=1e-18), name
    assert nets["tap"].ground == pytest.approx(30e-15, abs=1e-18)
    code, output = run(capsys, CLEAN)
    assert code == 0
    assert output.strip().splitlines()[-1] == "pass 23 of 23 items"


def test_largest_other_coupling_leaves_out_the_driver():
    print("tap's largest coupling is to its driver, so the table names the next one")
    nets, _ = read_nets(CLEAN)
    partner, coupling = nets["tap"].largest()
    assert partner == "tan" and coupling == pytest.approx(1.5e-15, abs=1e-18)


def test_capacitance_across_its_own_coupling_capacitor_is_left_out(capsys):
    print("200 fF more from tap to its own driver")
    code, output = run(capsys, CASES / "own_coupling.spice")
    assert code == 0
    assert row(output, "tap") == "| tap | 237.000 | xdrive_q_p | 205.500 | 31.500 | 30.000 | tan | 1.500 | 70 | pass |"
    assert row(output, "xdrive_q_p") == "| xdrive_q_p | 255.500 | dbp, tap | 205.500 | 50.000 | 50.000 | none | 0.000 | 60 | pass |"


def test_gate_just_past_70_ff_to_ground_fails(capsys):
    print("tap at 70.1 fF and tan at 69.9 fF, to ground")
    code, output = run(capsys, CASES / "gate_over_budget.spice")
    assert code == 1
    assert failures(output) == ["FAIL tap: 70.100 fF counted is over its 70 fF budget"]


def test_buffer_output_just_past_60_ff_fails(capsys):
    print("xdrive_i_p at 60.1 fF and xdrive_i_n at 59.9 fF, each beside 70 fF to its doubler gate")
    code, output = run(capsys, CASES / "buffer_over_budget.spice")
    assert code == 1
    assert failures(output) == ["FAIL xdrive_i_p: 60.100 fF counted is over its 60 fF budget"]


def test_coupling_to_a_buffer_output_that_does_not_drive_the_gate_is_counted(capsys):
    print("40 fF from tap to xdrive_i_p, which drives dap and tbp")
    code, output = run(capsys, CASES / "other_buffer.spice")
    assert code == 1
    assert row(output, "tap") == "| tap | 77.000 | xdrive_q_p | 5.500 | 71.500 | 30.000 | xdrive_i_p | 40.000 | 70 | FAIL |"
    assert failures(output) == ["FAIL tap: 71.500 fF counted is over its 70 fF budget",
                                "FAIL xdrive_i_p: 98.000 fF counted is over its 60 fF budget",
                                "FAIL tap and tan: differ by 39.000 fF, more than 2.4 fF",
                                "FAIL xdrive_i_p and xdrive_i_n: differ by 40.000 fF, more than 2.4 fF"]


@pytest.mark.parametrize("case", ["twins_dap_larger.spice", "twins_dan_larger.spice"])
def test_twins_2_5_ff_apart_fail_and_2_3_ff_apart_pass_in_either_order(capsys, case):
    print(f"{case}: dap and dan 2.5 fF apart, dbp and dbn 2.3 fF apart")
    code, output = run(capsys, CASES / case)
    assert code == 1
    assert failures(output) == ["FAIL dap and dan: differ by 2.500 fF, more than 2.4 fF"]


@pytest.mark.parametrize("order", [("9f", "4f"), ("4f", "9f")])
def test_largest_other_coupling_in_either_order(tmp_path, order):
    print(f"tbp coupled to ip at {order[0]} and to in at {order[1]}")
    nets, _ = read_nets(variant(tmp_path, [f"tbp ip {order[0]}", f"tbp in {order[1]}"]))
    partner, coupling = nets["tbp"].largest()
    assert partner == ("ip" if order[0] == "9f" else "in")
    assert coupling == pytest.approx(9e-15, abs=1e-18)


def test_missing_gate_fails(capsys):
    print("tbn absent from the netlist")
    code, output = run(capsys, CASES / "missing_gate.spice")
    assert code == 1
    assert failures(output) == ["FAIL tbn: not in the netlist", "FAIL tbp and tbn: can't compare, tbn not in the netlist"]
    assert row(output, "tbn").startswith("| tbn | missing |")


@pytest.mark.parametrize("case", ["garbled_value.spice", "garbled_fields.spice"])
def test_garbled_c_line_fails_with_its_line_number(capsys, case):
    path = CASES / case
    line = next(number for number, text in enumerate(path.read_text().splitlines(), start=1) if text.startswith("C9 "))
    print(f"{case}: garbled line {line}")
    code, output = run(capsys, path)
    assert code == 1
    assert f"line {line}:" in output
    assert output.strip().splitlines()[-1].startswith("FAIL")


def test_table_file_names_its_command_and_commit(capsys, tmp_path):
    print("--table writes a page whose first line is the command that wrote it")
    table = tmp_path / "wiring.md"
    code, _ = run(capsys, CLEAN, "--table", str(table), "--commit", "0123abc")
    assert code == 0
    first, *rest = table.read_text().splitlines()
    assert first.startswith(f"Generated by `python3 -m ottprim.checks.wiring --netlist {CLEAN} --table {table}")
    assert any("the layout at commit 0123abc" in line for line in rest)
    assert "| tap | 37.000 | xdrive_q_p | 5.500 | 31.500 | 30.000 | tan | 1.500 | 70 | pass |" in rest
    assert rest[-1] == "All 23 items pass."


def test_table_file_lists_failures(capsys, tmp_path):
    print("--table on a failing netlist without a commit")
    table = tmp_path / "wiring.md"
    code, _ = run(capsys, CASES / "gate_over_budget.spice", "--table", str(table))
    assert code == 1
    text = table.read_text()
    assert "a layout of no named commit" in text
    assert text.splitlines()[-3:] == ["22 of 23 items pass and 1 fail.", "", "- tap: 70.100 fF counted is over its 70 fF budget"]


def test_continuation_with_no_card_above_fails(tmp_path):
    print("a netlist that opens with a continuation line")
    path = tmp_path / "continued.spice"
    path.write_text("+ tap vss 1f\n" + CLEAN.read_text())
    with pytest.raises(WiringError, match="line 1:"):
        read_nets(path)


def test_other_cells_are_not_counted(tmp_path):
    print("a subcircuit other than the top cell with its own tap")
    path = tmp_path / "hierarchy.spice"
    path.write_text(".subckt other tap vss\nC0 tap vss 100f\n.ends other\n" + CLEAN.read_text())
    nets, _ = read_nets(path)
    assert nets["tap"].total == pytest.approx(37e-15, abs=1e-18)


def test_missing_empty_and_groundless_files_fail(capsys, tmp_path):
    print("a netlist path that does not exist")
    code, output = run(capsys, tmp_path / "absent.spice")
    assert code == 1 and "FAIL no netlist at" in output
    print("an empty netlist")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    code, output = run(capsys, empty)
    assert code == 1 and "is empty" in output
    print("a netlist extracted without capacitance")
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt quadrupler vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends quadrupler\n")
    code, output = run(capsys, bare)
    assert code == 1 and "holds no C lines" in output
    print("a netlist whose capacitors never reach ground")
    floating = tmp_path / "floating.spice"
    floating.write_text(".subckt quadrupler tap vss\nC0 tap tan 1f\n.ends quadrupler\n")
    code, output = run(capsys, floating)
    assert code == 1 and "no C line touches the ground net vss" in output


def test_values_with_suffixes_parse():
    print("SPICE values with and without suffixes")
    cases = {"12.5f": 12.5e-15, "0.01p": 1e-14, "3n": 3e-9, "2u": 2e-6, "1m": 1e-3, "5.39432e-14": 5.39432e-14,
             "12.5F": 12.5e-15, ".5f": 0.5e-15}
    for text, farads in cases.items():
        assert spice_value(text) == pytest.approx(farads, rel=1e-12), text
    for text in ("abc", "1meg", "5x", "f", ""):
        with pytest.raises(WiringError):
            spice_value(text)
