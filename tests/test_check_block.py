# Guard ring and dummy check of a block

import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from gusla import tech
from gusla.blocks.netlist import Block
from gusla.blocks.opamp import Opamp, OpampLayout
from tests.conftest import ROOT
from tests.test_check import FAULTS, check, damage, findings, load_fault

# Name each instance by its netlist name, as the block does
INSTANCE_NAME = 61

# Space the small block's instances apart, in database units
GAP = 2000

# Give the block faults of the op-amp's sign-off, each with the finding text that names its instance
BLOCK_FAULTS = [
    ("delete_guard_ring", "pair", "opamp/XPAIR: pfet gate not enclosed by a closed ntap ring"),
    ("delete_end_dummy", "mirror", "opamp/XLOAD: mirror row's left end gate is not a dummy"),
]

# Read the place and text of a block's finding and of a flat cell's
BLOCK_FINDING = re.compile(r"^(?P<text>.*), in \S+: \((?P<x>\S+), (?P<y>\S+)\)$")
CELL_FINDING = re.compile(r"^.*?: \S+: \((?P<x>\S+), (?P<y>\S+)\): (?P<text>.*)$")


def placed_instances(block):
    """Return the instance names of each primitive cell of a block by cell name, through its inner blocks.

    The layout places an inner block's instances in the top cell under their own names.
    """
    names = {}
    for instance in block.instances():
        if isinstance(instance.cell, Block):
            for name, inner in placed_instances(instance.cell).items():
                names.setdefault(name, []).extend(inner)
        else:
            names.setdefault(instance.cell.name, []).append(instance.name)
    return names


@pytest.fixture(scope="session")
def opamp():
    return Opamp()


@pytest.fixture(scope="session")
def shared(opamp):
    """Return M10's cell and the names of the instances that share it."""
    cell = opamp.parts["M10"]
    names = sorted(placed_instances(opamp)[cell.name])
    assert len(names) >= 2, f"{cell.name} is placed by {names} alone, so it shares no cell"
    return cell, names


def write_block(path, placed):
    """Write a top cell opamp that places primitives side by side, each instance named, and return the path.

    placed is a list of (instance name, primitive).  A met2 wire of the top cell runs below them.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("opamp")
    x = 0
    for name, primitive in placed:
        cell = layout.cell(primitive.name) or primitive.draw(layout)
        instance = top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        if name is not None:
            instance.set_property(INSTANCE_NAME, name)
        x += cell.bbox().width() + GAP
    top.shapes(layout.layer(*tech.MET2)).insert(kdb.Box(0, -1000, x, -700))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


@pytest.fixture(scope="session", params=["small", "drawn"])
def block_gds(request, opamp, shared, tmp_path_factory):
    """Return the block GDS that the tests copy and damage.

    The small block holds a few of the op-amp's own cells: the input pair, the load mirror,
    M10's cell under both of its instance names and a met2 wire.  The drawn block is the
    op-amp's own layout, written from the committed sizes.  The tests name only cells and
    instances that the op-amp's netlist holds, so they run on both.
    """
    cell, names = shared
    path = tmp_path_factory.mktemp(request.param) / "opamp.gds"
    if request.param == "drawn":
        print(f"writing the op-amp's layout into {path}")
        path.write_bytes(OpampLayout(opamp).gds())
        return path
    print(f"writing a small block of {opamp.pair.name}, {opamp.load.name} and {cell.name} into {path}")
    return write_block(path, [("XPAIR", opamp.pair), ("XLOAD", opamp.load)] + [(name, cell) for name in names[::-1]])


def copy_block(block_gds, folder):
    """Copy the block into a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    return shutil.copyfile(block_gds, folder / block_gds.name)


def geometry(path):
    """Return each cell's shapes by layer and its instances with their names, as sorted text, by cell name."""
    layout = kdb.Layout()
    layout.read(str(path))
    cells = {}
    for cell in layout.each_cell():
        shapes = {}
        for index in layout.layer_indexes():
            found = sorted(str(shape) for shape in cell.shapes(index).each())
            if found:
                shapes[str(layout.get_info(index))] = found
        instances = sorted(f"{instance.cell.name} {list(map(str, instance.cell_inst.each_cplx_trans()))} "
                           f"{instance.property(INSTANCE_NAME)}" for instance in cell.each_inst())
        cells[cell.name] = (shapes, instances)
    return cells


def users(names):
    """Write the instances of a cell as gusla check names them."""
    return ",".join(f"opamp/{name}" for name in sorted(names))


def within(lines, prefix):
    """Return the lines that begin with a prefix, without it.

    The output of an earlier check in the same test is shown again in the next capture,
    so a test that checks twice picks its lines by path.
    """
    return [line.removeprefix(prefix) for line in lines if line.startswith(prefix)]


def test_clean_block_passes(block_gds, opamp, shared, tmp_path, capsys):
    print(f"checking the clean block {block_gds}")
    path = copy_block(block_gds, tmp_path)
    status, out, err = check(capsys, path)
    assert status == 0, out + err
    cell, names = shared
    assert f"{path}: opamp/XPAIR {opamp.pair.name}: pass, " in out
    assert f"{path}: opamp/XLOAD {opamp.load.name}: pass, " in out
    assert f"{path}: {users(names)} {cell.name}: pass, 1 gate in closed rings" in out
    assert f"{path}: opamp: pass, " in out and "no gate outside them" in out


def test_ring_deletion_on_the_pair_names_xpair(block_gds, opamp, tmp_path, capsys):
    print("deleting the ring of the block's input pair")
    path = damage("delete_guard_ring", copy_block(block_gds, tmp_path / "source"), tmp_path, "--part", "pair")
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert lines and all(line.startswith(f"{path}: opamp/XPAIR: pfet gate not enclosed by a closed ntap ring, "
                                         f"in {opamp.pair.name}: (") for line in lines)


def test_block_findings_match_the_flat_cell(block_gds, opamp, tmp_path, capsys):
    print("deleting the pair's ring in the block and in its own flat GDS, and comparing the findings")
    block = damage("delete_guard_ring", copy_block(block_gds, tmp_path / "source"), tmp_path, "--part", "pair")
    _, out, _ = check(capsys, block)
    in_block = [BLOCK_FINDING.match(line).group("x", "y", "text")
                for line in within(findings(out), f"{block}: opamp/XPAIR: ")]

    # Damage the pair drawn alone, whose findings lie in the same cell coordinates
    flat = tmp_path / "flat" / f"{opamp.pair.name}.gds"
    flat.parent.mkdir()
    flat.write_bytes(opamp.pair.gds())
    assert load_fault("delete_guard_ring").main([str(flat)]) == 0
    _, out, _ = check(capsys, flat)
    alone = [CELL_FINDING.match(line).group("x", "y", "text") for line in findings(out)
             if line.startswith(f"{flat}: {opamp.pair.name}: ")]
    print(f"{len(in_block)} findings in the block, {len(alone)} in the flat cell")
    assert in_block == alone and len(alone) > 1


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_deletion_on_the_mirror_names_xload(block_gds, opamp, tmp_path, capsys, end):
    print(f"deleting the {end} end dummy of the block's load mirror")
    source = copy_block(block_gds, tmp_path / "source")
    path = damage("delete_end_dummy", source, tmp_path, "--part", "mirror", "--end", end)
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert len(lines) == 1 and lines[0].startswith(f"{path}: opamp/XLOAD: mirror row's {end} end gate is not a "
                                                   f"dummy, in {opamp.load.name}: (")


def test_ring_gap_in_a_shared_cell_names_both_instances(block_gds, shared, tmp_path, capsys):
    cell, names = shared
    print(f"cutting the ring of {cell.name}, which {' and '.join(names)} share")
    path = damage("open_ring_gap", copy_block(block_gds, tmp_path / "source"), tmp_path, "--cell", cell.name)
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert len(lines) == 1 and lines[0].startswith(f"{path}: {users(names)}: pfet gate not enclosed by a closed "
                                                   f"ntap ring, in {cell.name}: (")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_shared_cell_names_are_sorted_in_either_order(opamp, shared, tmp_path, capsys, order):
    cell, names = shared
    placed = [(name, cell) for name in (names if order == "forward" else names[::-1])]
    print(f"placing {cell.name} as {', '.join(name for name, _ in placed)}")
    path = write_block(tmp_path / "opamp.gds", placed)
    status, out, _ = check(capsys, path)
    assert status == 0
    assert f"{path}: {users(names)} {cell.name}: pass" in out


def test_gate_drawn_in_the_top_cell_fails(block_gds, tmp_path, capsys):
    print("drawing poly over diffusion in the top cell, beside the block")
    path = copy_block(block_gds, tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.bbox()

    # Cross a diffusion of 2 x 1 um with a poly of 0.5 um, 5 um right of the block
    left, bottom = box.right + 5000, box.bottom
    top.shapes(layout.layer(*tech.DIFF)).insert(kdb.Box(left, bottom, left + 2000, bottom + 1000))
    top.shapes(layout.layer(*tech.POLY)).insert(kdb.Box(left + 750, bottom - 500, left + 1250, bottom + 1500))
    layout.write(str(path))
    status, out, _ = check(capsys, path)
    assert status == 1

    # Place the gate's centre by hand, 1 um right of the diffusion's left edge and 0.5 um up
    x, y = (left + 1000) * layout.dbu, (bottom + 500) * layout.dbu
    assert findings(out) == [f"{path}: opamp: ({x:.3f}, {y:.3f}): poly over diffusion outside every primitive cell"]


def test_top_cell_poly_over_a_cell_fails(block_gds, opamp, tmp_path, capsys):
    print("drawing poly of the top cell across the input pair's instance")
    path = copy_block(block_gds, tmp_path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    pair = next(instance for instance in top.each_inst() if instance.cell.name == opamp.pair.name)
    top.shapes(layout.layer(*tech.POLY)).insert(pair.bbox())
    layout.write(str(path))
    status, out, _ = check(capsys, path)
    assert status == 1
    lines = findings(out)
    assert lines and all(line.startswith(f"{path}: opamp: (") for line in lines)
    assert all(line.endswith("poly over diffusion outside every primitive cell") for line in lines)
    assert f"opamp/XPAIR {opamp.pair.name}: pass" in out


def test_unnamed_twice_named_and_unknown_instances_fail(opamp, shared, tmp_path, capsys):
    print("checking blocks with an unnamed instance, a name used twice and an inner block")
    cell, names = shared
    unnamed = write_block(tmp_path / "unnamed.gds", [("XPAIR", opamp.pair), (None, opamp.load)])
    twice = write_block(tmp_path / "twice.gds", [("XM10", cell), ("XM10", cell)])

    # Nest M10's cell in an inner block that the top cell places as XBIAS
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    inner = layout.create_cell("cgm_bias")
    inner.insert(kdb.CellInstArray(cell.draw(layout).cell_index(), kdb.Trans()))
    top = layout.create_cell("opamp")
    top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans())).set_property(INSTANCE_NAME, "XBIAS")
    nested = tmp_path / "nested.gds"
    layout.write(str(nested))

    status, out, err = check(capsys, unnamed, twice, nested)
    assert status == 2
    assert f"{unnamed}: opamp: the instance of {opamp.load.name} at (" in err
    assert "has no name in GDS property 61" in err
    assert f"{twice}: opamp: 2 instances carry the name XM10" in err
    assert f"{nested}: opamp/XBIAS cgm_bias: can't classify the cell" in err
    assert f"{unnamed}: opamp/XPAIR {opamp.pair.name}: pass" in out
    assert "3 errors" in out


def test_flat_file_named_as_a_block_still_fails(tmp_path, capsys):
    print("checking a flat cell named opamp, which holds no instances")
    path = tmp_path / "opamp.gds"
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    layout.create_cell("opamp").shapes(layout.layer(*tech.MET2)).insert(kdb.Box(0, 0, 1000, 300))
    layout.write(str(path))
    status, _, err = check(capsys, path)
    assert status == 2
    assert f"{path}: opamp: can't classify the cell" in err


@pytest.mark.parametrize("fault, target", [
    ("delete_guard_ring", "pair"), ("delete_end_dummy", "mirror"), ("open_ring_gap", "shared"),
])
def test_scripts_keep_every_other_cell(block_gds, opamp, shared, tmp_path, fault, target):
    if target == "shared":
        name, options = shared[0].name, ("--cell", shared[0].name)
    else:
        name, options = {"pair": opamp.pair, "mirror": opamp.load}[target].name, ("--part", target)
    print(f"running {fault} {' '.join(options)} and comparing every other cell")
    source = copy_block(block_gds, tmp_path / "source")
    before = geometry(source)
    after = geometry(damage(fault, source, tmp_path, *options))
    assert after.keys() == before.keys()
    for other in before:
        shapes = sum(len(found) for found in before[other][0].values())
        if other == name:
            print(f"{other}: damaged, {shapes} shapes before")
            assert after[other] != before[other]
            continue
        print(f"{other}: {shapes} shapes and {len(before[other][1])} instances, unchanged")
        assert after[other] == before[other]


def test_unknown_part_is_refused(block_gds, tmp_path, capsys):
    print("asking for the part tail, which the damage scripts don't know")
    path = copy_block(block_gds, tmp_path)
    before = path.read_bytes()
    for fault in ("delete_guard_ring", "delete_end_dummy"):
        assert load_fault(fault).main([str(path), "--part", "tail"]) == 2
        err = capsys.readouterr().err
        print(err)
        assert f"{fault}: {path}: the op-amp has no part tail, only pair and mirror" in err
    assert path.read_bytes() == before


def test_part_placed_twice_is_refused(opamp, tmp_path, capsys):
    print("placing the input pair twice and asking to damage it")
    path = write_block(tmp_path / "opamp.gds", [("XPAIR", opamp.pair), ("XPAIR2", opamp.pair)])
    before = path.read_bytes()
    assert load_fault("delete_guard_ring").main([str(path), "--part", "pair"]) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"the pair cell {opamp.pair.name} is placed 2 times, expected once" in err
    assert path.read_bytes() == before


def test_part_missing_or_unreadable_is_refused(opamp, tmp_path, capsys):
    print("asking for the mirror in a block without it and in a garbled file")
    path = write_block(tmp_path / "opamp.gds", [("XPAIR", opamp.pair)])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    assert load_fault("delete_end_dummy").main([str(path), "--part", "mirror"]) == 2
    assert load_fault("delete_end_dummy").main([str(garbled), "--part", "mirror"]) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"delete_end_dummy: {path}: no cell {opamp.load.name}" in err
    assert f"delete_end_dummy: {garbled}: can't read the layout" in err


@pytest.mark.parametrize("fault, part, says", BLOCK_FAULTS)
def test_block_fault_command_lines(block_gds, tmp_path, fault, part, says):
    print(f"running {fault} --part {part} and gusla check on the block as the sign-off runs them")
    path = copy_block(block_gds, tmp_path)
    command = [sys.executable, "-m", "gusla.cli", "check", str(path)]
    clean = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(clean.stdout + clean.stderr)
    assert clean.returncode == 0 and says not in clean.stdout + clean.stderr

    # Damage the part and check the block again
    broken = subprocess.run([sys.executable, str(FAULTS / f"{fault}.py"), str(path), "--part", part],
                            capture_output=True, text=True, cwd=ROOT)
    print(broken.stdout + broken.stderr)
    assert broken.returncode == 0
    damaged = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(damaged.stdout + damaged.stderr)
    assert damaged.returncode == 1 and says in damaged.stdout
