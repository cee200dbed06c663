# Buffer symmetry options

import numpy as np
import pytest

from ottprim.analysis import buffer_options
from ottprim.analysis.buffer_options import OptionError, Sizes

NFET = "sky130_fd_pr__nfet_01v8"
UNIT = "ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2"
FINGER = "ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6"


def buffer(name: str, first: int) -> list:
    """One buffer pair of two fingers a side, drain and source in both orders, and a tail of two mirror units."""
    b = name
    return [f"X{first} tail_{b} {b}p xdrive_{b}_n vss {NFET} {FINGER}",
            f"X{first + 1} xdrive_{b}_n {b}p tail_{b} vss {NFET} {FINGER}",
            f"X{first + 2} tail_{b} {b}n xdrive_{b}_p vss {NFET} {FINGER}",
            f"X{first + 3} xdrive_{b}_p {b}n tail_{b} vss {NFET} {FINGER}",
            f"X{first + 4} tail_{b} iref q_{b} vss {NFET} {UNIT}",
            f"X{first + 5} q_{b} bias_y vss vss {NFET} {UNIT}",
            f"X{first + 6} tail_{b} iref q_{b} vss {NFET} {UNIT}",
            f"X{first + 7} q_{b} bias_y vss vss {NFET} {UNIT}",
            f"X{first + 8} net_{b} xdrive_{b}_p vss sky130_fd_pr__res_high_po_2p85 l=50"]


def netlist(buffers=("i", "q"), extra=()) -> str:
    lines = ["* extracted", ".subckt quadrupler inp inn outp outn ibias vdd vss"]
    for index, name in enumerate(buffers):
        lines += buffer(name, 10 * index)
    lines += ["Cw0 dan dap 4.8e-15", *extra, ".ends quadrupler"]
    return "\n".join(lines) + "\n"


DECK = """\
.param t1={w1 + pair} t2={t1 + w2 + pair} t3={t2 + w3 + pair} tstop={t3 + w4 + pair}
.control
tran 25p $&tstop 0 200p
wrdata hrr.txt outp outn amp
.endc
"""


def added(text: str) -> list:
    return [line for line in text.splitlines() if "symmetry_" in line and not line.startswith("*")]


def test_none_leaves_the_netlist_alone():
    print("checking that option none returns the netlist unchanged")
    text = netlist()
    assert buffer_options.edit(text, "none") == text


def test_loop_appends_after_the_block_keeping_every_device_in_order():
    print("checking the loop's devices, nets and place in the netlist")
    text = netlist()
    result = buffer_options.edit(text, "loop")
    lines = result.splitlines()
    assert lines[:len(text.splitlines()) - 1] == text.splitlines()[:-1]
    assert lines[-1] == ".ends quadrupler"
    new = added(result)
    sizes = Sizes()
    for b in ("i", "q"):
        fingers = [line.split() for line in new if line.startswith((f"Xsymmetry_{b}_mp_", f"Xsymmetry_{b}_mn_"))]
        assert len(fingers) == 2 * 2 * sizes.aux_units
        # Each side's sense node gates the device that pulls down that side's own input
        assert {(words[1], words[2]) for words in fingers} == {(f"{b}p", f"symmetry_{b}_sense_p"),
                                                                (f"{b}n", f"symmetry_{b}_sense_n")}
        assert all(words[3] == f"symmetry_{b}_tail" for words in fingers)
        mirror = [line.split() for line in new if line.startswith(f"Xsymmetry_{b}_mirror")]
        assert len(mirror) == 2 * sizes.aux_tail_units
        assert mirror[0][1:4] == [f"symmetry_{b}_tail", "iref", f"symmetry_{b}_mirror_c0"]
        assert mirror[1][1:4] == [f"symmetry_{b}_mirror_c0", "bias_y", "vss"]
        chain = [line.split() for line in new if line.startswith(f"Xsymmetry_{b}_rp")]
        assert chain[0][1] == f"xdrive_{b}_p" and chain[-1][2] == f"symmetry_{b}_sense_p"
        assert len(chain) == sizes.sense_units


def test_feedback_crosses_each_output_to_the_opposite_input():
    print("checking that the feedback goes from each output to the opposite input")
    new = [line.split() for line in added(buffer_options.edit(netlist(), "feedback"))]
    ends = {(words[0].split("_")[2], words[2]) for words in new if words[0].startswith("Xsymmetry_i_rb")}
    assert {end for _, end in ends if not end.startswith("symmetry")} == {"in", "ip"}
    last = {words[0][:len("Xsymmetry_i_rbp")]: words[2] for words in new if words[0].startswith("Xsymmetry_i_rb")}
    assert last == {"Xsymmetry_i_rbp": "in", "Xsymmetry_i_rbn": "ip"}


def test_degeneration_gives_each_side_its_own_source():
    print("checking that degeneration moves each side's sources to its own node, resistors to the shared tail")
    result = buffer_options.edit(netlist(), "degeneration")
    lines = result.splitlines()
    for side in ("p", "n"):
        source = f"symmetry_i_source_{side}"
        assert sum(source in line and f"xdrive_i_{side}" in line for line in lines) == 2
        assert not any(source in line and f"xdrive_i_{'n' if side == 'p' else 'p'}" in line for line in lines)
        resistor = [line.split() for line in added(result) if line.startswith(f"Xsymmetry_i_r{side}_")]
        assert len(resistor) == Sizes().degeneration_units and all(words[1:3] == [source, "tail_i"] for words in resistor)
    assert sum(line.split()[1:2] == ["tail_i"] and "iref" in line for line in lines) == 2


def test_an_edit_that_finds_no_buffer_fails():
    print("checking that a netlist without the Q buffer is refused by every option")
    for option in buffer_options.OPTIONS:
        with pytest.raises(OptionError, match="no buffer pair q"):
            buffer_options.edit(netlist(buffers=("i",)), option)


def test_a_buffer_with_unequal_sides_fails():
    print("checking that a pair with a finger missing on one side is refused")
    text = netlist().replace(f"X3 xdrive_i_p in tail_i vss {NFET} {FINGER}\n", "")
    with pytest.raises(OptionError, match="unequal: xdrive_i_p has 1 fingers, xdrive_i_n has 2"):
        buffer_options.edit(text, "loop")


def test_a_tail_without_mirror_units_fails():
    print("checking that the loop refuses a buffer whose tail has no mirror unit to copy")
    text = "\n".join(line for line in netlist().splitlines() if "iref q_i" not in line) + "\n"
    with pytest.raises(OptionError, match="no mirror unit at tail_i"):
        buffer_options.edit(text, "loop")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".ends quadrupler", ""), "no single .subckt"),
    (lambda text: text.replace(".subckt quadrupler", ".subckt other"), "no single .subckt"),
    (lambda text: text.replace("Cw0 dan dap 4.8e-15", "Cw0 dan 4.8e-15"), "not a capacitor"),
    (lambda text: text.replace("res_high_po_2p85 l=50", "res_high_po_2p85 l=50 junk"), "not a parameter"),
    (lambda text: text.replace("X8 net_i xdrive_i_p vss", "X8 net_i xdrive_i_p vss l=50"), "parameter among its nets"),
    (lambda text: text.replace("X8 net_i", "R8 net_i"), "neither a kit instance"),
    (lambda text: text.replace("sky130_fd_pr__res_high_po_2p85 l=50", "l=50"), "names no kit model"),
    (lambda text: text.replace("Cw0 dan dap 4.8e-15", "+ w=5"), "continues a line"),
    (lambda text: "", "no single .subckt"),
])
def test_a_garbled_netlist_fails(garble, message):
    print(f"checking that a garbled netlist fails with '{message}'")
    with pytest.raises(OptionError, match=message):
        buffer_options.edit(garble(netlist()), "loop")


def test_an_unknown_option_fails():
    print("checking that an unknown option is refused")
    with pytest.raises(OptionError, match="no option"):
        buffer_options.edit(netlist(), "trim")


def test_deck_is_cut_and_writes_the_buffer_outputs():
    print("checking the cut deck's stop time and its extra columns")
    deck = buffer_options.deck_for(DECK, 1)
    assert "tstop={t1 - 20p}" in deck
    assert "wrdata hrr.txt outp outn amp bip bin bqp bqn" in deck
    assert "let bip = v(xdut.xdrive_i_p)" in deck
    assert "tstop={t3 + w4 + pair}" in buffer_options.deck_for(DECK, 4)


@pytest.mark.parametrize("deck, amplitudes, message", [
    (DECK, 0, "not 0"),
    (DECK, 5, "not 5"),
    (DECK.replace("tstop=", "stop="), 2, "no tstop"),
    (DECK.replace("wrdata hrr.txt", "wrdata data.txt"), 4, "no single 'wrdata hrr.txt'"),
])
def test_a_deck_that_cannot_be_cut_fails(deck, amplitudes, message):
    print(f"checking that a deck fails with '{message}'")
    with pytest.raises(OptionError, match=message):
        buffer_options.deck_for(deck, amplitudes)


def test_missing_data_fails(tmp_path):
    print("checking that a run without its data file fails")
    with pytest.raises(OptionError, match="no data file"):
        buffer_options.gate_figures(tmp_path / "hrr.txt", ["--grid", "25e-12"])


def test_data_without_buffer_outputs_fails(tmp_path):
    print("checking that data without the buffer outputs fails")
    columns = ["time", *buffer_options.hrr.COLUMNS]
    path = tmp_path / "hrr.txt"
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(["1e-9"] * len(columns)) for _ in range(20)) + "\n")
    with pytest.raises(OptionError, match="no column bip, bin, bqp, bqn"):
        buffer_options.gate_figures(path, ["--grid", "25e-12"])


def record(option, seed, f0, third, output, current, settled=True):
    figures = [dict(amplitude_mv=100.0, out_4f0_mv=output, hrr_f0_db=f0, hrr_3f0_db=third, hrr_2f0_db=30.0,
                    idd_ua=current, quad_phase_deg=0.0, quad_balance_db=0.0)] if settled else []
    gates = [dict(amplitude_mv=100.0, gate_2f0_i_mv=0.3, gate_2f0_q_mv=0.1, imbalance_i_mv=1.0, imbalance_q_mv=-1.0)]
    return dict(title="ss_hot_rclow", seed=str(seed), option=option, commit="abc", settled=settled, figures=figures,
                gates=gates)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_takes_the_worst_in_either_order(order):
    print(f"checking the worst of two unequal samples in order {order}")
    runs = [record("loop", 1, 24.0, 33.0, 26.0, 440.0), record("loop", 2, 25.0, 31.0, 25.5, 441.0)]
    lines = buffer_options.table_lines([runs[index] for index in order])
    summary = lines[-1]
    assert "25.50 mV (2)" in summary and "24.00 dBc (1)" in summary and "31.00 dBc (2)" in summary
    assert "441.00 uA (2)" in summary


def test_an_unsettled_run_is_counted_and_left_out_of_the_worst():
    print("checking that an unsettled run is counted, shown and never taken as a figure")
    runs = [record("loop", 1, 24.0, 33.0, 26.0, 440.0), record("loop", 2, 10.0, 10.0, 10.0, 999.0, settled=False)]
    lines = buffer_options.table_lines(runs)
    assert lines[-1].startswith("| loop | ss_hot_rclow | 2 | 1 | 26.00 mV (1)")
    assert any("sample 2 | - |" in line and line.endswith("| no |") for line in lines)


def test_nominal_runs_and_corners_are_kept_apart():
    print("checking that a nominal run joins no worst and each corner has its own line")
    nominal = dict(record("loop", "", 50.0, 60.0, 20.0, 500.0), seed="")
    other = dict(record("loop", 3, 30.0, 40.0, 45.0, 430.0), title="tt")
    lines = buffer_options.table_lines([record("loop", 1, 24.0, 33.0, 26.0, 440.0), nominal, other])
    assert lines[-2].startswith("| loop | ss_hot_rclow | 1 | 0 | 26.00 mV (1) | 24.00 dBc (1)")
    assert lines[-1].startswith("| loop | tt | 1 | 0 | 45.00 mV (3)")


def test_a_missing_amplitude_fails():
    print("checking that a table at an amplitude that no run holds fails")
    with pytest.raises(OptionError, match="no 200 mV step"):
        buffer_options.table_lines([record("loop", 1, 24.0, 33.0, 26.0, 440.0)], 200.0)


def test_a_garbled_record_fails(tmp_path):
    print("checking that a record that is not JSON or lacks a field fails")
    (tmp_path / "option.json").write_text("{")
    with pytest.raises(OptionError, match="not a record"):
        buffer_options.load(tmp_path)
    (tmp_path / "option.json").write_text('{"title": "tt"}')
    with pytest.raises(OptionError, match="not a record"):
        buffer_options.load(tmp_path)
    with pytest.raises(OptionError, match="no record"):
        buffer_options.load(tmp_path / "missing")


@pytest.mark.parametrize("setting", ["aux_tail=2", "aux_tail_units", "aux_tail_units=two", "sense_l=long"])
def test_a_bad_size_fails(setting):
    print(f"checking that the size {setting!r} is refused")
    with pytest.raises(OptionError):
        buffer_options.sized([setting])


def test_sizes_are_applied():
    print("checking that sizes are applied with their types")
    sizes = buffer_options.sized(["aux_tail_units=2", "sense_l=50"])
    assert sizes.aux_tail_units == 2 and sizes.sense_l == 50.0


def test_silenced_sets_mult_on_every_buffer_finger_only():
    print("checking that the bound silences the buffer fingers and nothing else")
    lines = buffer_options.edit(netlist(), "silenced").splitlines()
    marked = [line for line in lines if line.endswith(f"mult={buffer_options.SILENCED_MULT}")]
    assert len(marked) == 8 and all("xdrive_" in line for line in marked)
    assert len(lines) == len(netlist().splitlines())


STEP_DECK = ".param w1=440n w2=340n w3=280n w4=260n pair=180n\n" + DECK


def test_step_deck_lengthens_the_first_step():
    print("checking that the step deck holds one long first step")
    deck = buffer_options.step_deck(STEP_DECK, 1400e-9)
    assert ".param w1=1400n w2=340n" in deck and "tstop={t1 - 20p}" in deck


def test_a_step_deck_without_w1_fails():
    print("checking that a deck without w1 is refused")
    with pytest.raises(OptionError, match="no w1"):
        buffer_options.step_deck(DECK, 1400e-9)


def test_step_netlist_adds_the_current_inside_the_block():
    print("checking that the step's current sits inside the block, at the I buffer's p input")
    lines = buffer_options.step_netlist(netlist(), 0.1e-6, 400e-9).splitlines()
    assert lines[-2] == "Istep ip vss pwl(0 0 400n 0 401n 1e-07)" and lines[-1] == ".ends quadrupler"
    with pytest.raises(OptionError, match="no buffer pair i"):
        buffer_options.step_netlist(netlist(buffers=("q",)), 0.1e-6, 400e-9)


def trace(tau, final=-1e-3, size=-3e-3, at=400e-9, end=1500e-9):
    """Period starts and means of a decay after a step at `at`, flat before it."""
    starts = np.arange(0, end, 20e-9)
    means = np.where(starts < at, 0.0, final + size * np.exp(-(starts - at - 100e-9) / tau))
    return starts, means


@pytest.mark.parametrize("tau", [40e-9, 76e-9, 300e-9])
def test_time_constant_is_recovered(tau):
    print(f"checking that a decay of {tau * 1e9:g} ns is fitted")
    fitted = buffer_options.time_constant(*trace(tau), 400e-9)
    assert fitted["tau_ns"] == pytest.approx(tau * 1e9, rel=1e-3)
    assert fitted["final_mv"] == pytest.approx(-1.0, abs=1e-3)


def test_a_flat_trace_fails():
    print("checking that an imbalance that never moves is refused")
    starts = np.arange(0, 1500e-9, 20e-9)
    with pytest.raises(OptionError, match="does not move"):
        buffer_options.time_constant(starts, np.zeros_like(starts), 400e-9)


def test_a_short_run_fails():
    print("checking that a run that ends soon after the step is refused")
    with pytest.raises(OptionError, match="not 8 or more"):
        buffer_options.time_constant(*trace(76e-9, end=600e-9), 400e-9)


def test_period_means_need_whole_periods():
    print("checking the period means and the refusal of a step that splits a period")
    time = np.arange(0, 100e-9, 25e-12)
    starts, means = buffer_options.period_means(time, np.sin(2 * np.pi * 50e6 * time) + 0.5, 50e6)
    assert len(means) == 5 and np.allclose(means, 0.5)
    with pytest.raises(OptionError, match="not a whole number"):
        buffer_options.period_means(np.arange(0, 100e-9, 30e-12), np.zeros(3334), 50e6)
