# Guard ring and dummy check

import importlib.util
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from gusla import tech
from gusla.cli import main
from tests.conftest import ROOT

FAULTS = ROOT / "tests" / "faults"

# Name the op-amp's input pair and load mirror, and a row with two dummies a side
INPUT_PAIR = "pfet_pair_w7_l4_f4_d1"
LOAD_MIRROR = "nfet_mirror_w4_l2_r1to1_d1"
WIDE_DUMMY_PAIR = "nfet_pair_w4_l2_f4_d2"
WIDE_DUMMY_MIRROR = "nfet_mirror_w1_l3_r2to3_d2"

# Name the op-amp's resistor array, a resistor array with two dummies a side and the matched MIM array
RESISTOR_ARRAY = "res_w1p41_l10_rz4_rb20_d1"
WIDE_DUMMY_RESISTOR = "res_w0p35_l0p51_r6_d2"
MATCHED_MIM = "mim_w10_l10_2x4_a4_b4_ring"


@pytest.fixture(scope="session")
def built(sweep, tmp_path_factory):
    """Build every cell of the sweep once and return its GDS by cell name."""
    folder = tmp_path_factory.mktemp("build")
    print(f"building {len(sweep)} cells into {folder}")
    return {cell.name: next(path for path in cell.write(folder) if path.suffix == ".gds") for cell in sweep}


def load_fault(name):
    """Load a fault script as a module, so that tests run it without a new interpreter."""
    # Put the scripts' folder on the path, as running one does, for their shared flat_cell module
    if str(FAULTS) not in sys.path:
        sys.path.insert(0, str(FAULTS))
    spec = importlib.util.spec_from_file_location(f"fault_{name}", FAULTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def damage(fault, source, folder, *options):
    """Copy a GDS into a folder and damage the copy with a fault script."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / source.name
    shutil.copyfile(source, copy)
    assert load_fault(fault).main([str(copy), *options]) == 0
    return copy


def check(capsys, *paths):
    """Run gusla check and return its status and its output, shown again for the test log."""
    status = main(["check", *map(str, paths)])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def findings(out):
    """Return the finding lines of gusla check's output."""
    return [line for line in out.splitlines() if ": (" in line]


def test_every_clean_sweep_cell_passes(built, capsys):
    print("checking every clean cell of the sweep")
    status, out, err = check(capsys, *built.values())
    assert status == 0, out + err
    for name, path in built.items():
        assert f"{path}: {name}: pass" in out
    assert "gusla check: pass: 0 findings and 0 errors" in out


@pytest.mark.parametrize("name, says", [
    ("nfet_w1_l1_f2", "nfet gate not enclosed by a closed ptap ring"),
    ("pfet_w0p42_l0p5_f5", "pfet gate not enclosed by a closed ntap ring"),
    ("ptap_ring_w5_h3", "no closed ptap ring"),
    ("ntap_ring_w1_h1", "no closed ntap ring"),
    (INPUT_PAIR, "pfet gate not enclosed by a closed ntap ring"),
    (LOAD_MIRROR, "nfet gate not enclosed by a closed ptap ring"),
])
def test_deleted_ring_fails(built, tmp_path, capsys, name, says):
    print(f"deleting the ring of {name}")
    path = damage("delete_guard_ring", built[name], tmp_path)
    status, out, _ = check(capsys, path)
    assert status == 1
    assert f"{path}: {name}: (" in out and says in out
    assert "dummy" not in out


@pytest.mark.parametrize("name, says", [
    (INPUT_PAIR, "gate is not a dummy"), (LOAD_MIRROR, "gate is not a dummy"),
    ("pfet_mirror_w1_l1_r2to3_d1", "gate is not a dummy"), ("nfet_pair_w0p42_l0p5_f2_d1", "gate is not a dummy"),
    (WIDE_DUMMY_PAIR, "holds 1 dummy, the name asks for 2"), (WIDE_DUMMY_MIRROR, "holds 1 dummy, the name asks for 2"),
])
@pytest.mark.parametrize("end", ["left", "right"])
def test_deleted_end_dummy_fails(built, tmp_path, capsys, name, says, end):
    print(f"deleting the outer {end} dummy of {name}")
    kind = "pair" if "_pair_" in name else "mirror"
    path = damage("delete_end_dummy", built[name], tmp_path, "--end", end)
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert len(lines) == 1 and lines[0].startswith(f"{path}: {name}: (")
    assert lines[0].endswith(f"{kind} row's {end} end {says}")


@pytest.mark.parametrize("name, says", [
    (RESISTOR_ARRAY, "strip is not a dummy"), ("res_w1p41_l10_r2_d1", "strip is not a dummy"),
    (WIDE_DUMMY_RESISTOR, "holds 1 dummy, the name asks for 2"),
])
@pytest.mark.parametrize("end", ["left", "right"])
def test_deleted_end_strip_fails(built, tmp_path, capsys, name, says, end):
    print(f"deleting the outer {end} strip of {name}")
    path = damage("delete_end_strip", built[name], tmp_path, "--end", end)
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert len(lines) == 1 and lines[0].startswith(f"{path}: {name}: (")
    assert lines[0].endswith(f"resistor row's {end} end {says}")


def test_deleted_ring_of_resistor_array_fails(built, tmp_path, capsys):
    print(f"deleting the ring of {RESISTOR_ARRAY}")
    path = damage("delete_guard_ring", built[RESISTOR_ARRAY], tmp_path)
    status, out, _ = check(capsys, path)
    assert status == 1
    assert "resistor strip not enclosed by a closed ptap ring" in out


def test_deleted_ring_unit_fails(built, tmp_path, capsys):
    print(f"deleting the lower left unit of {MATCHED_MIM}")
    path = damage("delete_ring_unit", built[MATCHED_MIM], tmp_path)
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert len(lines) == 1 and lines[0].endswith("MIM array's ring lacks a dummy unit")


def test_unringed_mim_array_passes_without_dummies(built, tmp_path, capsys):
    name = "mim_w10_l10_2x2_c4"
    print(f"deleting the lower left unit of {name}, which asks for no ring")
    path = damage("delete_ring_unit", built[name], tmp_path)
    status, out, _ = check(capsys, path)
    assert status == 0
    assert f"{name}: pass, 3 units, no dummy ring asked" in out


def test_finding_place_against_hand_sum(built, tmp_path, capsys):
    print(f"deleting the left dummy of {LOAD_MIRROR} and placing the finding by hand")
    path = damage("delete_end_dummy", built[LOAD_MIRROR], tmp_path, "--end", "left")
    status, out, _ = check(capsys, path)
    assert status == 1

    # Sum the drawing rules from the cell's lower left corner to the first input gate's centre.
    # Across: hvi 0.18, ring 0.41, tap to diffusion 0.37, end column 0.285, dummy gate 2 and
    # inner column 0.28, half a gate 1.  Up: hvi 0.18, ring 0.41, met1 space 0.14, source bus
    # 0.34, met1 space 0.14, dummy strap 0.33, strap gap 0.37, half the finger width 2.
    x = 0.18 + 0.41 + 0.37 + 0.285 + 2 + 0.28 + 1
    y = 0.18 + 0.41 + 0.14 + 0.34 + 0.14 + 0.33 + 0.37 + 2
    assert findings(out) == [f"{path}: {LOAD_MIRROR}: ({x:.3f}, {y:.3f}): mirror row's left end gate is not a dummy"]


def test_strip_finding_place_against_hand_sum(built, tmp_path, capsys):
    print(f"deleting the left strip of {RESISTOR_ARRAY} and placing the finding by hand")
    path = damage("delete_end_strip", built[RESISTOR_ARRAY], tmp_path, "--end", "left")
    status, out, _ = check(capsys, path)
    assert status == 1

    # Sum the drawing rules from the cell's lower left corner to the first active strip's centre.
    # Across: hvi 0.18, ring 0.41, poly resistor spacing 0.48, dummy strip 1.41 and spacing 0.48,
    # half a strip 0.705.  Up: hvi 0.18, ring 0.41, met1 space 0.14, jump track 0.4, met1 space
    # 0.14, head 2.08, half the body 5.
    x = 0.18 + 0.41 + 0.48 + 1.41 + 0.48 + 0.705
    y = 0.18 + 0.41 + 0.14 + 0.4 + 0.14 + 2.08 + 5
    text = "resistor row's left end strip is not a dummy"
    assert findings(out) == [f"{path}: {RESISTOR_ARRAY}: ({x:.3f}, {y:.3f}): {text}"]


def test_ring_finding_place_against_hand_sum(built, tmp_path, capsys):
    print(f"deleting the lower left unit of {MATCHED_MIM} and placing the finding by hand")
    path = damage("delete_ring_unit", built[MATCHED_MIM], tmp_path)
    status, out, _ = check(capsys, path)
    assert status == 1

    # Sum the drawing rules from the cell's lower left corner to the deleted unit's centre.
    # Across: met3 enclosure of capm 0.14, half a unit 5.  Up: the second capacitor's met4
    # bus 1 and its gap 1, the first capacitor's met3 bus 1, the bus gap 1, one unit gap 1.48
    # and half a unit 5.
    x = 0.14 + 5
    y = 1 + 1 + 1 + 1 + 1.48 + 5
    assert findings(out) == [f"{path}: {MATCHED_MIM}: ({x:.3f}, {y:.3f}): MIM array's ring lacks a dummy unit"]


@pytest.mark.parametrize("name, side", [
    ("nfet_w0p42_l0p5_f1", "left"),
    ("pfet_w1_l1_f2", "top"),
    ("ntap_ring_w20_h10", "right"),
    ("ptap_ring_w1_h1", "bottom"),
    (INPUT_PAIR, "bottom"),
    (LOAD_MIRROR, "right"),
])
def test_one_step_ring_gap_fails(built, tmp_path, capsys, name, side):
    print(f"cutting a 5 nm gap across the {side} side of the ring of {name}")
    path = damage("open_ring_gap", built[name], tmp_path, "--side", side)
    status, out, _ = check(capsys, path)
    assert status == 1
    assert f"{path}: {name}: (" in out
    assert "not enclosed by a closed" in out or "no closed" in out


def join_cells(paths, target):
    """Write the top cells of several GDS files into one file, in the given order."""
    layout = kdb.Layout()
    for path in paths:
        source = kdb.Layout()
        source.read(str(path))
        layout.create_cell(source.top_cell().name).copy_tree(source.top_cell())
    layout.write(str(target))
    return target


def first_cell(path, names):
    """Return which of the named cells comes first in a GDS file."""
    data = path.read_bytes()
    return min(names, key=lambda name: data.index(name.encode()))


def test_two_damaged_cells_in_one_file_are_both_reported(built, tmp_path, capsys):
    print("joining a pair without its ring and a mirror without a dummy, in both orders")
    damaged = [damage("delete_guard_ring", built[INPUT_PAIR], tmp_path / "ring"),
               damage("delete_end_dummy", built[LOAD_MIRROR], tmp_path / "dummy", "--end", "right")]
    paths = [join_cells(damaged, tmp_path / "joined.gds"), join_cells(damaged[::-1], tmp_path / "reversed.gds")]

    # Confirm that the two files hold the cells in opposite orders
    names = (INPUT_PAIR, LOAD_MIRROR)
    assert first_cell(paths[0], names) != first_cell(paths[1], names)

    for path in paths:
        print(f"checking {path.name}, {first_cell(path, names)} first")
        status, out, _ = check(capsys, path)
        assert status == 1
        assert f"{path}: {INPUT_PAIR}: (" in out and "pfet gate not enclosed by a closed ntap ring" in out
        assert f"{path}: {LOAD_MIRROR}: (" in out and "mirror row's right end gate is not a dummy" in out


@pytest.mark.parametrize("steps", [
    (("open_ring_gap", "--side", "left"), ("delete_end_dummy", "--end", "right")),
    (("delete_end_dummy", "--end", "left"), ("open_ring_gap", "--side", "right")),
])
def test_ring_gap_and_missing_dummy_in_one_cell_are_both_reported(built, tmp_path, capsys, steps):
    print(f"damaging {INPUT_PAIR} with {steps[0][0]} then {steps[1][0]}")
    path = damage(steps[0][0], built[INPUT_PAIR], tmp_path, *steps[0][1:])
    assert load_fault(steps[1][0]).main([str(path), *steps[1][1:]]) == 0
    end = next(step[2] for step in steps if step[0] == "delete_end_dummy")
    status, out, _ = check(capsys, path)
    assert status == 1
    assert "pfet gate not enclosed by a closed ntap ring" in out
    assert f"pair row's {end} end gate is not a dummy" in out


def test_missing_and_garbled_files_fail(built, tmp_path, capsys):
    print("checking a missing file and a garbled one beside a clean cell")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    status, out, err = check(capsys, tmp_path / "absent.gds", garbled, built[LOAD_MIRROR])
    assert status == 2
    assert f"{tmp_path / 'absent.gds'}: no such file" in err
    assert f"{garbled}: not a readable GDS" in err
    assert f"{LOAD_MIRROR}: pass" in out
    assert "2 errors" in out


def test_unclassifiable_cells_fail(built, tmp_path, capsys):
    print("checking a cell of an unknown name, a pair without gates and a pair of the wrong type")
    unknown = kdb.Layout()
    unknown.read(str(built["nfet_w1_l1_f1"]))
    unknown.top_cell().name = "opamp_core"
    unknown.write(str(tmp_path / "opamp_core.gds"))
    gateless = kdb.Layout()
    gateless.read(str(built[INPUT_PAIR]))
    gateless.clear_layer(gateless.layer(*tech.POLY))
    gateless.write(str(tmp_path / "gateless.gds"))
    swapped = kdb.Layout()
    swapped.read(str(built[LOAD_MIRROR]))
    swapped.top_cell().name = LOAD_MIRROR.replace("nfet", "pfet")
    swapped.write(str(tmp_path / "swapped.gds"))

    status, out, err = check(capsys, tmp_path / "opamp_core.gds", tmp_path / "gateless.gds", tmp_path / "swapped.gds")
    assert status == 2
    assert "opamp_core: can't classify the cell" in err
    assert f"{INPUT_PAIR}: can't classify the cell: a pair cell with no gate" in err
    assert "an nfet in a cell named pfet" in err
    assert "3 errors" in out


@pytest.mark.parametrize("fault, cell, says", [
    ("delete_guard_ring", INPUT_PAIR, "pfet gate not enclosed by a closed ntap ring"),
    ("delete_end_dummy", LOAD_MIRROR, "mirror row's left end gate is not a dummy"),
    ("delete_end_strip", RESISTOR_ARRAY, "resistor row's left end strip is not a dummy"),
    ("delete_ring_unit", MATCHED_MIM, "MIM array's ring lacks a dummy unit"),
])
def test_fault_command_lines(built, tmp_path, fault, cell, says):
    print(f"running {fault} and gusla check on {cell} as the sign-off runs them")
    path = tmp_path / f"{cell}.gds"
    shutil.copyfile(built[cell], path)
    command = [sys.executable, "-m", "gusla.cli", "check", str(path)]
    clean = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(clean.stdout + clean.stderr)
    assert clean.returncode == 0 and says not in clean.stdout + clean.stderr

    # Damage the cell and check it again
    broken = subprocess.run([sys.executable, str(FAULTS / f"{fault}.py"), str(path)], capture_output=True,
                            text=True, cwd=ROOT)
    print(broken.stdout + broken.stderr)
    assert broken.returncode == 0
    damaged = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(damaged.stdout + damaged.stderr)
    assert damaged.returncode == 1 and says in damaged.stdout
