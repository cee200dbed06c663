# Layout check on the primitives placed in a block

import random
import shutil

import klayout.db as db
import pytest

from ottprim.blocks import layouts, qaf, quadrupler
from ottprim.blocks.instances import Instance
from ottprim.checks import layout as check
from ottprim.checks.rings import TAP, CheckError
from ottprim.primitives.cap_array import CapArraySize

JUDGED = ["core_top_pair_a", "core_top_pair_b", "core_doubler_a", "core_doubler_b", "core_load", "core_reference", "core_bias"]
KINDS = {"core_load": "res_array", "core_reference": "res_array", "core_bias": "mirror"}


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    # Draw the quadrupler core with Magic once, about 8 s
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the block layout check tests need it")
    folder = tmp_path_factory.mktemp("build")
    print("drawing quadrupler_core with Magic", flush=True)
    return layouts.build("quadrupler_core", folder).gds


def edited_block(source, target, edit):
    """Copy a block's GDS with one edit to its hierarchy, which stays as drawn."""
    layout = db.Layout()
    layout.read(str(source))
    edit(layout)
    layout.write(str(target))
    return target


def rename(name, new):
    def edit(layout):
        layout.cell(name).name = new
    return edit


def delete(name):
    def edit(layout):
        layout.delete_cell(layout.cell(name).cell_index())
    return edit


def unplace(name):
    # Remove a subcell's placements and leave the cell
    def edit(layout):
        index = layout.cell(name).cell_index()
        top = layout.cell("quadrupler_core")
        for instance in [instance for instance in top.each_inst() if instance.cell_index == index]:
            instance.delete()
    return edit


def strip_ring(name):
    # Remove every tap shape of one subcell's ring
    def edit(layout):
        layout.cell(name).shapes(layout.find_layer(*TAP)).clear()
    return edit


def run(capsys, *arguments):
    # Run the check and return its exit code and lines
    code = check.main(list(arguments))
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines), flush=True)
    return code, lines


def line_of(lines, name):
    return next(line for line in lines if f"/{name} (" in line)


def test_core_block_passes(core, capsys):
    code, lines = run(capsys, "--gds", str(core.parent), "--block", "quadrupler_core")
    assert code == 0
    assert lines[0] == (f"block quadrupler_core in {core}: 7 of 8 instances to judge; "
                        "capacitor arrays not judged: core_bypass")
    assert [line.split(":")[0] for line in lines[1:-1]] == [
        f"pass quadrupler_core/{name} ({KINDS.get(name, 'pair')})" for name in JUDGED]
    assert lines[1].endswith("enclosing 20 MOS gates; 2 rows of 10 MOS gates; dummies at both ends of each row")
    assert lines[-1] == "7 passed, 0 failed"


@pytest.mark.parametrize("name, edit, problem", [
    ("core_load", rename("core_load", "core_load_old"), "no subcell core_load in "),
    ("core_doubler_b", delete("core_doubler_b"), "no subcell core_doubler_b in "),
    ("core_reference", unplace("core_reference"), "subcell core_reference is in the GDS but not placed under quadrupler_core"),
])
def test_missing_instance_fails_naming_it(core, tmp_path, capsys, name, edit, problem):
    edited_block(core, tmp_path / "quadrupler_core.gds", edit)
    code, lines = run(capsys, "--gds", str(tmp_path), "--block", "quadrupler_core")
    assert code == 1
    assert line_of(lines, name).startswith(f"FAIL quadrupler_core/{name} ({KINDS.get(name, 'pair')}): {problem}")
    assert sum(line.startswith("FAIL ") for line in lines) == 1
    assert lines[-1] == "6 passed, 1 failed"


@pytest.mark.parametrize("name", ["core_top_pair_b", "core_load"])
def test_subcell_without_ring_fails(core, tmp_path, capsys, name):
    edited_block(core, tmp_path / "quadrupler_core.gds", strip_ring(name))
    code, lines = run(capsys, "--gds", str(tmp_path), "--block", "quadrupler_core")
    assert code == 1
    assert line_of(lines, name).startswith(f"FAIL quadrupler_core/{name} ({KINDS.get(name, 'pair')}): no closed p-tap ring")
    assert sum(line.startswith("FAIL ") for line in lines) == 1
    assert lines[-1] == "6 passed, 1 failed"


def test_unknown_block_fails(core, capsys):
    code, lines = run(capsys, "--gds", str(core.parent), "--block", "quadrupler_core", "--block", "quad")
    assert code == 1
    assert lines[-2:] == ["FAIL quad: unknown block; known: drive, qaf, quadrupler, quadrupler_core", "7 passed, 1 failed"]


def test_unbuilt_block_fails(core, capsys):
    code, lines = run(capsys, "--gds", str(core.parent), "--block", "quadrupler_core", "--block", "qaf")
    assert code == 1
    capacitors = ", ".join(f"qaf_c_{section}_{leg}" for section in qaf.SECTIONS for leg in qaf.LEGS)
    assert lines[-3] == f"block qaf in {core.parent / 'qaf.gds'}: 8 of 16 instances to judge; capacitor arrays not judged: {capacitors}"
    assert lines[-2] == f"FAIL qaf: no block layout at {core.parent / 'qaf.gds'}"
    assert lines[-1] == "7 passed, 1 failed"


def test_garbled_or_foreign_block_gds_fails(core, tmp_path, capsys):
    (tmp_path / "quadrupler_core.gds").write_bytes(random.Random(11).randbytes(4096))
    shutil.copy(core, tmp_path / "drive.gds")
    code, lines = run(capsys, "--gds", str(tmp_path), "--block", "quadrupler_core", "--block", "drive")
    assert code == 1
    failures = [line for line in lines if line.startswith("FAIL ")]
    assert failures[0].startswith("FAIL quadrupler_core: ") and "not a readable GDS" in failures[0]
    assert failures[1].startswith("FAIL drive: ") and failures[1].endswith("holds no cell named drive")
    assert lines[-1] == "0 passed, 2 failed"


def test_block_with_nothing_to_judge_fails(core, monkeypatch):
    # A block of capacitor arrays alone has no judged instance, which is a failure
    bypass = Instance("core_bypass", CapArraySize(w=25.0, l=25.0, units=4, rows=2))
    monkeypatch.setattr(check, "block_instances", lambda block: [bypass])
    results = list(check.check_block(core.parent, "quadrupler_core"))
    assert results[1:] == [(False, "quadrupler_core: no pair, mirror or resistor array to judge")]


def test_quadrupler_holds_all_three_parts():
    names = [instance.name for instance in check.block_instances("quadrupler")]
    parts = [check.block_instances(part) for part in ("qaf", "drive", "quadrupler_core")]
    assert names == [instance.name for part in parts for instance in part]
    assert len(names) == len(set(names)) == 16 + 10 + 8
    assert [instance.name for instance in parts[2]] == [instance.name for instance in quadrupler.part_instances("core", quadrupler.CORE)]
    with pytest.raises(CheckError, match="unknown block"):
        check.block_instances("core")


def test_no_cell_or_block_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as stopped:
        check.main(["--gds", "build/gds"])
    assert stopped.value.code == 2
    assert "name at least one CELL=KIND or --block BLOCK" in capsys.readouterr().err
