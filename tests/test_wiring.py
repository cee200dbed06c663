# Wiring capacitance table on hand-written netlists

from pathlib import Path

import pytest

from ottprim.checks.wiring import WiringError, main, read_nets, spice_value

CLEAN = Path(__file__).parent / "cases" / "wiring" / "clean.spice"


def variant(tmp_path, extra=(), drop=(), replace=None):
    # Write the clean netlist with extra C lines before .ends, some lines dropped or one replaced
    lines = [line for line in CLEAN.read_text().splitlines() if line.split()[0] not in drop]
    if replace:
        old, new = replace
        lines = [new if line == old else line for line in lines]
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


def line_of(path, text):
    # Find a line's number
    return path.read_text().splitlines().index(text) + 1


def test_clean_netlist_passes_and_sums_match_a_hand_calculation(capsys):
    print("clean netlist against sums worked out by hand")
    nets, count = read_nets(CLEAN)
    assert count == 26
    hand = {"tap": (30 + 1.5 + 5 + 0.5) * 1e-15, "tan": (31 + 1.5 + 5.5) * 1e-15, "dbp": (20 + 1) * 1e-15,
            "xdrive_q_p": (50 + 5 + 0.5) * 1e-15, "xcore_d_b": (200 + 10) * 1e-15, "outn": (10 + 5) * 1e-15}
    for name, farads in hand.items():
        assert abs(nets[name].total - farads) < 1e-18, name
    assert abs(nets["tap"].ground - 30e-15) < 1e-18
    partner, coupling = nets["tap"].largest()
    assert partner == "xdrive_q_p" and abs(coupling - 5.5e-15) < 1e-18
    code, output = run(capsys, CLEAN)
    assert code == 0
    assert output.strip().splitlines()[-1] == "pass 23 of 23 items"


def test_table_file_names_its_netlist(capsys, tmp_path):
    print("--table writes the table under a heading naming the netlist")
    table = tmp_path / "wiring.md"
    code, _ = run(capsys, CLEAN, "--table", str(table))
    assert code == 0
    heading, *rest = table.read_text().splitlines()
    assert "ottprim.checks.wiring" in heading and str(CLEAN) in heading
    assert "| tap | 37.000 | 30.000 | xdrive_q_p | 5.500 | 50 | pass |" in rest


def test_gate_at_50_1_ff_fails_and_at_49_9_ff_passes(capsys, tmp_path):
    print("tap and tan at 50.1 fF")
    code, output = run(capsys, variant(tmp_path, ["tap vss 13.1f", "tan vss 12.1f"]))
    assert code == 1
    assert "FAIL tap: 50.100 fF is over its 50 fF budget" in output
    print("tap and tan at 49.9 fF")
    code, _ = run(capsys, variant(tmp_path, ["tap vss 12.9f", "tan vss 11.9f"]))
    assert code == 0


def test_buffer_output_just_past_70_ff_fails(capsys, tmp_path):
    print("xdrive_i_p and xdrive_i_n at 70.1 fF")
    code, output = run(capsys, variant(tmp_path, ["xdrive_i_p vss 7.1f", "xdrive_i_n vss 7.1f"]))
    assert code == 1
    assert "FAIL xdrive_i_p: 70.100 fF is over its 70 fF budget" in output
    print("xdrive_i_p and xdrive_i_n at 69.9 fF")
    code, _ = run(capsys, variant(tmp_path, ["xdrive_i_p vss 6.9f", "xdrive_i_n vss 6.9f"]))
    assert code == 0


@pytest.mark.parametrize("larger", ["dap", "dan"])
def test_twins_2_5_ff_apart_fail_in_either_order(capsys, tmp_path, larger):
    print(f"{larger} 2.5 fF above its twin")
    code, output = run(capsys, variant(tmp_path, [f"{larger} vss 2.5f"]))
    assert code == 1
    assert "FAIL dap and dan: differ by 2.500 fF, more than 2.4 fF" in output


@pytest.mark.parametrize("larger", ["dap", "dan"])
def test_twins_2_3_ff_apart_pass(capsys, tmp_path, larger):
    print(f"{larger} 2.3 fF above its twin")
    code, _ = run(capsys, variant(tmp_path, [f"{larger} vss 2.3f"]))
    assert code == 0


@pytest.mark.parametrize("order", [("9f", "4f"), ("4f", "9f")])
def test_largest_coupling_partner_in_either_order(tmp_path, order):
    print(f"tbp coupled to ip at {order[0]} and to in at {order[1]}")
    nets, _ = read_nets(variant(tmp_path, [f"tbp ip {order[0]}", f"tbp in {order[1]}"]))
    partner, coupling = nets["tbp"].largest()
    assert partner == ("ip" if order[0] == "9f" else "in")
    assert abs(coupling - 9e-15) < 1e-18


def test_missing_listed_net_fails(capsys, tmp_path):
    print("outn dropped from the netlist")
    code, output = run(capsys, variant(tmp_path, drop=["C21", "C22"]))
    assert code == 1
    assert "FAIL outn: not in the netlist" in output
    assert "| outn | missing |" in output
    print("tap dropped, which also stops its twin check")
    code, output = run(capsys, variant(tmp_path, drop=["C0", "C2", "C3", "C4"]))
    assert code == 1
    assert "FAIL tap and tan: can't compare, tap not in the netlist" in output


@pytest.mark.parametrize("garbled", ["C9 dan vss abc", "C9 dan 45f"])
def test_garbled_c_line_fails_with_its_line_number(capsys, tmp_path, garbled):
    print(f"garbled line {garbled!r}")
    path = variant(tmp_path, replace=("C9 dan vss 45f", garbled))
    code, output = run(capsys, path)
    assert code == 1
    assert f"line {line_of(path, garbled)}:" in output
    assert output.strip().splitlines()[-1].startswith("FAIL")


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
    assert abs(nets["tap"].total - 37e-15) < 1e-18


def test_missing_and_empty_files_fail(capsys, tmp_path):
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


def test_values_with_suffixes_parse():
    print("SPICE values with and without suffixes")
    cases = {"12.5f": 12.5e-15, "0.01p": 1e-14, "3n": 3e-9, "2u": 2e-6, "1m": 1e-3, "5.39432e-14": 5.39432e-14,
             "12.5F": 12.5e-15, ".5f": 0.5e-15}
    for text, farads in cases.items():
        assert spice_value(text) == pytest.approx(farads, rel=1e-12), text
    for text in ("abc", "1meg", "5x", "f", ""):
        with pytest.raises(WiringError):
            spice_value(text)
