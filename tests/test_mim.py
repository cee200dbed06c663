# MIM hand value and its comparison with the bench

import pytest

from ottprim.analysis import mim
from ottprim.analysis.mim import HandError, compare, mim_parameters, read_corner, read_values, unit_ff

HEADER = "row,where,value,unit,netlist\n"
CELLS = """\
.subckt cap_array t1 t2 b vss
X0 b b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 t1 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 t2 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 b t1 1.5e-14
Cw1 b t2 1.5e-14
Cw2 t1 t2 0.4f
Cw3 t1 vss 7e-16
Cw4 t2 vss 7e-16
.ends cap_array
"""


def write_values(path, *rows):
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return path


def write_corner(folder, unit="221.6", cap="nom", cells=CELLS):
    # Leave what sign-off leaves for one corner of the bench
    folder.mkdir(parents=True)
    parameters = mim.models() / f"parameters_cap_{cap}.spice"
    (folder / "run.sp").write_text(f"* run\n.param corner_factor=1\n.include {parameters}\n.include cells.spice\n.end\n")
    (folder / "run.log").write_text(f"Index   unit\nratio_error_pct = 0\nunit_ff = {unit}\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def write_run(root, corners):
    # Leave a whole run: the values table and one folder per corner
    (root / "spec").mkdir(parents=True)
    write_values(root / "spec" / "values.csv", *(f"cap_ratio,{corner},0.0,%,layout" for corner, _, _ in corners))
    for corner, unit, cap in corners:
        write_corner(root / "spec" / "caparray" / corner, unit, cap)
    return root


@pytest.mark.parametrize("simulated, within", [(1.2501, False), (1.2499, True), (0.9499, False), (0.9501, True)])
def test_compare_limits(simulated, within):
    ratio, passed = compare(1.0, simulated)
    assert ratio == pytest.approx(simulated)
    assert passed is within


@pytest.mark.parametrize("hand, simulated", [(206.0, 412.0), (412.0, 206.0)])
def test_compare_fails_either_way(hand, simulated):
    ratio, passed = compare(hand, simulated)
    assert ratio == pytest.approx(simulated / hand)
    assert passed is False


def test_compare_refuses_zero():
    with pytest.raises(HandError, match="is not a capacitance"):
        compare(0.0, 206.0)


def test_hand_unit_at_each_kit_corner():
    # 2.00, 1.78 and 2.23 fF/um2 with dw of 0.150, 0.055 and 0.245 um
    for cap, by_hand in (("nom", 2.0 * 10.15 ** 2), ("low", 1.78 * 10.055 ** 2), ("high", 2.23 * 10.245 ** 2)):
        parameters = mim_parameters(mim.models() / f"parameters_cap_{cap}.spice")
        print(f"cap {cap}: Ca {parameters.area_ff_um2:.3f} fF/um2, dw {parameters.dw_um:.3f} um")
        assert unit_ff(10.0, 10.0, parameters) == pytest.approx(by_hand, rel=1e-9)


def test_terms_add_up_to_the_unit():
    parameters = mim_parameters(mim.models() / "parameters_cap_nom.spice")
    terms = mim.terms_ff(10.0, 10.0, parameters)
    assert terms["perimeter"] == pytest.approx(2.0 * 0.15 * 20.0)
    assert sum(terms.values()) == pytest.approx(unit_ff(10.0, 10.0, parameters))


def test_kit_model_has_the_hand_form():
    assert mim.check_model_form().name == "models_capacitors.spice"


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(HandError, match="no MIM parameter file"):
        mim_parameters(tmp_path / "parameters_cap_nom.spice")


@pytest.mark.parametrize("text, message", [
    (".param sw_cap_mim_ca = {2e-15}\n", "gives no sw_cap_mim_dw"),
    (".param sw_cap_mim_ca = {2e-15+}\n.param sw_cap_mim_dw = {1.5e-07}\n", "is not arithmetic"),
    (".param sw_cap_mim_ca = {2e-15*mult}\n.param sw_cap_mim_dw = {1.5e-07}\n", "unexpected term"),
    (".param sw_cap_mim_ca = {2e-12}\n.param sw_cap_mim_dw = {1.5e-07}\n", "is not a MIM of this kit"),
], ids=["no dw", "broken", "other name", "wrong unit"])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "parameters_cap_nom.spice"
    path.write_text(text)
    with pytest.raises(HandError, match=message):
        mim_parameters(path)


def test_values_of_the_row(tmp_path):
    path = write_values(tmp_path / "values.csv", "res_ratio,tt,0.1,%,layout", "cap_ratio,tt,0.02,%,layout",
                        "cap_ratio,ss_hot_rclow,0.03,%,layout")
    assert read_values(path) == {"tt": 0.02, "ss_hot_rclow": 0.03}


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(HandError, match="no values table"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("rows, message", [(["cap_ratio,tt,n/a,%,layout"], "is not a number"),
                                           (["res_ratio,tt,0.1,%,layout"], "has no value of row cap_ratio")])
def test_garbled_values_table_fails(tmp_path, rows, message):
    path = write_values(tmp_path / "values.csv", *rows)
    with pytest.raises(HandError, match=message):
        read_values(path)


def test_corner_reads_unit_size_and_wiring(tmp_path):
    entry = read_corner(write_corner(tmp_path / "tt"))
    assert (entry.w, entry.l, entry.units) == (10.0, 10.0, 2)
    assert entry.simulated_ff == pytest.approx(221.6)
    assert entry.wiring_ff == pytest.approx(15.0 + 0.4 + 0.7)
    assert entry.parameters.source.name == "parameters_cap_nom.spice"


def test_corner_without_log_fails(tmp_path):
    folder = write_corner(tmp_path / "tt")
    (folder / "run.log").unlink()
    with pytest.raises(HandError, match="no run.log"):
        read_corner(folder)


@pytest.mark.parametrize("unit, message", [("nan", "is not a capacitance"), ("221.6\nunit_ff = 221.7", "2 times"),
                                           ("fF", "is not a number")])
def test_corner_with_garbled_log_fails(tmp_path, unit, message):
    with pytest.raises(HandError, match=message):
        read_corner(write_corner(tmp_path / "tt", unit))


def test_corner_with_unequal_units_fails(tmp_path):
    cells = CELLS.replace("X2 t2 b sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X2 t2 b sky130_fd_pr__cap_mim_m3_1 l=10 w=5")
    with pytest.raises(HandError, match="differ in size"):
        read_corner(write_corner(tmp_path / "tt", cells=cells))


def test_main_passes_and_writes_the_page(tmp_path):
    run = write_run(tmp_path / "run", [("tt", "221.6", "nom"), ("ff_cold_rchigh", "249.6", "high")])
    report = tmp_path / "cap_ratio.md"
    print(f"comparing the run in {run}")
    assert mim.main(["--run", str(run), "--report", str(report)]) == 0
    text = report.read_text()
    assert f"generated by `python3 -m ottprim.analysis.mim --run {run} --report {report}`" in text
    assert "| tt | parameters_cap_nom.spice | 206.05 | 221.60 | 16.10 |" in text


def test_main_fails_on_a_factor_of_two(tmp_path):
    run = write_run(tmp_path / "run", [("tt", "412.1", "nom")])
    assert mim.main(["--run", str(run)]) == 1


def test_main_fails_on_a_missing_corner(tmp_path):
    run = write_run(tmp_path / "run", [("tt", "221.6", "nom")])
    write_values(run / "spec" / "values.csv", "cap_ratio,tt,0.0,%,layout", "cap_ratio,ss_hot_rclow,0.0,%,layout")
    assert mim.main(["--run", str(run)]) == 1


def test_main_fails_on_a_garbled_values_table(tmp_path):
    run = write_run(tmp_path / "run", [("tt", "221.6", "nom")])
    (run / "spec" / "values.csv").write_text("row;where;value\ncap_ratio;tt;0\n")
    assert mim.main(["--run", str(run)]) == 1
