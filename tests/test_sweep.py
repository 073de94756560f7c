# Op-amp cells of the sweep

import re
import tomllib

import pytest

import gusla.sweep_cells
from gusla.blocks.netlist import Block
from gusla.blocks.opamp import Opamp
from gusla.cli import main
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mim import MimArray
from gusla.primitives.mos import Mos
from gusla.primitives.resistor import ResistorArray
from gusla.sweep import SweepError, parse_sweep, read_sweep
from gusla.sweep_cells import MARKER, new_sweep, opamp_cells, split_sweep, table, toml_value
from tests.conftest import ROOT, SWEEP

SIZES = ROOT / "gusla" / "blocks" / "opamp_sizes.toml"

# Give a small hand-written part that the generator must keep as it is
HAND = '# Hand part\n[[mos]]\ntype = "nfet"\nw = 1\nl = 1\nfingers = 2\n'


def sizes_data():
    """Read the committed sizes file as plain TOML, apart from the op-amp's description."""
    return tomllib.loads(SIZES.read_text())


def opamp_names():
    """Return the names of the op-amp's primitive cells."""
    return [cell.name for cell in Opamp(SIZES).cells() if not isinstance(cell, Block)]


def expected_written(hand_names):
    """Return how many cells the generator writes after a hand-written part: the op-amp's and one MIM unit."""
    return len(set(opamp_names()) - set(hand_names)) + 1


def run(capsys, sizes, cases):
    """Run gusla sweep-cells and return its status and its output, shown again for the test log."""
    status = main(["sweep-cells", "--sizes", str(sizes), "--cases", str(cases)])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def sized(tmp_path, change):
    """Write the committed sizes with one change into a scratch file, and return its path."""
    text = SIZES.read_text()
    changed = change(text)
    assert changed != text, "the change did not apply to the committed sizes"
    path = tmp_path / "opamp_sizes.toml"
    path.write_text(changed)
    return path


def test_sweep_holds_every_cell_of_the_opamp(sweep):
    print("looking up every primitive cell of the op-amp in the committed sweep")
    names = [cell.name for cell in sweep]
    cells = [cell for cell in Opamp(SIZES).cells() if not isinstance(cell, Block)]
    for cell in cells:
        assert names.count(cell.name) == 1, cell.name

    # Count one pair and one resistor array, the array's units as the sizes file gives them
    data = sizes_data()
    pairs = [cell for cell in cells if isinstance(cell, DiffPair)]
    arrays = [cell for cell in cells if isinstance(cell, ResistorArray)]
    assert len(pairs) == 1 and len(arrays) == 1
    assert (pairs[0].type, pairs[0].w, pairs[0].l) == tuple(data["pair"][key] for key in ("type", "w", "l"))
    assert arrays[0].resistors == (("RZ", data["resistors"]["rz_units"]), ("RB", data["resistors"]["rb_units"]))

    # Count the transistor cells as the distinct sizes of the [[mos]] entries
    sizes = {(entry["type"], entry["w"], entry["l"], entry["fingers"]) for entry in data["mos"]}
    assert sum(1 for cell in cells if isinstance(cell, Mos)) == len(sizes)


def test_generated_part_lists_each_cell_under_its_instances():
    print("reading the generated part of the committed sweep")
    hand, part = split_sweep(SWEEP.read_text())
    assert part.startswith(f"{MARKER} from gusla/blocks/opamp_sizes.toml. Do not edit this part:")
    assert "\n# XPAIR\n[[diffpair]]\n" in part
    assert "\n# XRES\n[[resistor_array]]\n" in part
    assert "\n# XCC1, XCC2\n[[mim_array]]\n" in part

    # Name each op-amp cell that the hand-written part holds in the head, and write it nowhere else
    hand_names = [cell.name for cell in parse_sweep(hand, "hand")]
    written = [cell.name for cell in parse_sweep(part, "part")]
    for name in opamp_names():
        if name in hand_names:
            assert f"{name} (" in part.split("\n\n", 1)[0] and name not in written, name
        else:
            assert name in written, name
    assert len(written) == expected_written(hand_names)


def test_committed_generated_part_is_current(monkeypatch):
    print("writing the generated part again from the committed sizes")
    monkeypatch.chdir(ROOT)
    text = SWEEP.read_text()
    result, _ = new_sweep(text, "gusla/blocks/opamp_sizes.toml", "tests/cases/primitives.toml")
    assert result == text, "tests/cases/primitives.toml is stale: run make sweep, then make decks"


def test_hand_written_part_is_kept_byte_for_byte(tmp_path, capsys):
    print("generating twice onto the committed hand-written part")
    hand, _ = split_sweep(SWEEP.read_text())
    cases = tmp_path / "cases.toml"
    cases.write_text(hand)
    status, out, _ = run(capsys, SIZES, cases)
    assert status == 0
    first = cases.read_text()
    assert first.startswith(hand)
    count = expected_written([cell.name for cell in parse_sweep(hand, "hand")])
    assert f"[1/{count}]" in out and "rewritten" in out

    # Run again and find the same bytes
    status, out, _ = run(capsys, SIZES, cases)
    assert status == 0 and "unchanged" in out
    assert cases.read_text() == first
    assert split_sweep(first)[0] == hand


@pytest.mark.parametrize("hand, separator", [
    (HAND, "\n"),
    (HAND.rstrip("\n"), "\n\n"),
    (HAND + "\n", ""),
])
def test_parts_are_kept_one_blank_line_apart(hand, separator):
    print(f"generating after a hand-written part that ends in {hand[-2:]!r}")
    result, _ = new_sweep(hand, SIZES, "cases.toml")
    assert result.startswith(hand + separator + MARKER)
    again, _ = new_sweep(result, SIZES, "cases.toml")
    assert again == result


def test_stale_generated_part_is_replaced():
    print("generating over a stale generated part that lists another cell")
    stale = f'{MARKER} from old.toml.\n[[mos]]\ntype = "pfet"\nw = 3\nl = 3\nfingers = 3\n'
    result, _ = new_sweep(HAND + "\n" + stale, SIZES, "cases.toml")
    assert result.startswith(HAND + "\n" + MARKER)
    names = [cell.name for cell in parse_sweep(result, "cases.toml")]
    assert "pfet_w3_l3_f3" not in names
    assert set(opamp_names()) <= set(names)


def test_cell_in_hand_written_part_is_left_out():
    print("generating after a hand-written part that holds the op-amp's pair")
    pair = Opamp(SIZES).pair
    hand = HAND + "\n" + "\n".join(table(pair)) + "\n"
    result, written = new_sweep(hand, SIZES, "cases.toml")
    assert pair.name not in [cell.name for cell, _, _ in written]
    assert f"already holds {pair.name} (XPAIR)" in result
    names = [cell.name for cell in parse_sweep(result, "cases.toml")]
    assert names.count(pair.name) == 1


@pytest.mark.parametrize("change, part", [
    (lambda text: re.sub(r"(\[pair\]\n(?:.*\n)*?w = )\S+", r"\g<1>0.1", text), "[pair] w = 0.1 is out of range"),
    (lambda text: re.sub(r"rb_units = \d+", "rb_units = 0", text), "[resistors] resistors = "),
    (lambda text: re.sub(r"(\[miller\]\n(?:.*\n)*?columns = )\d+", r"\g<1>3", text),
     "[miller] columns = 3 can't be split"),
    (lambda text: re.sub(r'(name = "M6"\n(?:.*\n)*?fingers = )\d+', r"\g<1>0", text), "[[mos]] M6: fingers = 0"),
])
def test_refused_size_names_the_part_and_writes_nothing(tmp_path, capsys, change, part):
    print(f"generating from sizes that the library refuses, expecting {part!r}")
    sizes = sized(tmp_path, change)
    cases = tmp_path / "cases.toml"
    cases.write_text(SWEEP.read_text())
    status, _, err = run(capsys, sizes, cases)
    assert status == 1
    assert f"{sizes}: {part}" in err
    assert cases.read_bytes() == SWEEP.read_bytes()


@pytest.mark.parametrize("text, says", [
    ("[[mos]]\ntype = \n", "not valid TOML"),
    ('[[mos]]\ntype = "nfet"\nw = 1\nl = 1\n\n[[mos]]\ntype = "nfet"\nw = 1\nl = 1\n', "is listed again"),
    (f"{MARKER} from old.toml.\n", "the sweep lists no cell"),
    ("", "the sweep lists no cell"),
])
def test_garbled_sweep_is_refused_and_left_alone(tmp_path, capsys, text, says):
    print(f"generating into a garbled sweep, expecting {says!r}")
    cases = tmp_path / "cases.toml"
    cases.write_text(text)
    status, _, err = run(capsys, SIZES, cases)
    assert status == 2
    assert says in err
    assert cases.read_text() == text


def test_missing_inputs_are_refused(tmp_path, capsys):
    print("generating into a missing sweep and from missing sizes")
    status, _, err = run(capsys, SIZES, tmp_path / "absent.toml")
    assert status == 2 and "can't read the sweep" in err
    assert not (tmp_path / "absent.toml").exists()

    cases = tmp_path / "cases.toml"
    cases.write_text(HAND)
    status, _, err = run(capsys, tmp_path / "absent_sizes.toml", cases)
    assert status == 1 and "can't read the sizes" in err
    assert cases.read_text() == HAND


@pytest.mark.parametrize("columns, units", [(2, 0), (4, 1)])
def test_mim_unit_is_added_only_beside_a_larger_array(tmp_path, columns, units):
    print(f"describing Cc of 1 x {columns} units, expecting {units} bench unit")
    sizes = sized(tmp_path, lambda text: re.sub(r"rows = \d+\ncolumns = \d+", f"rows = 1\ncolumns = {columns}", text))
    found = opamp_cells(sizes)
    arrays = [(cell.name, instantiated) for cell, _, instantiated in found if isinstance(cell, MimArray)]
    miller = sizes_data()["miller"]
    unit = MimArray(miller["w"], miller["l"], 1, 1).name
    half = MimArray(miller["w"], miller["l"], 1, columns // 2).name
    assert arrays == [(unit, False)] * units + [(half, True)]


def test_mim_bench_reads_each_unit_before_its_array():
    print("checking that benches/mim.sp sets every capacitance before it uses it")
    set_at = {}
    for number, line in enumerate((ROOT / "benches" / "mim.sp").read_text().splitlines()):
        found = re.match(r"let (capacitance_\d+) =", line)
        if found:
            set_at[found.group(1)] = number
        for used in re.findall(r"\*(capacitance_\d+)\)", line):
            assert used in set_at and set_at[used] < number, line


def test_cell_that_does_not_read_back_is_refused(monkeypatch):
    print("writing the pair's w a grid step off, expecting the read-back to refuse it")
    pair = Opamp(SIZES).pair

    # Write the pair's table with w one 5 nm grid step larger
    def shifted(cell):
        lines = table(cell)
        return [f"w = {cell.w + 0.005:g}" if cell == pair and line.startswith("w = ") else line for line in lines]

    monkeypatch.setattr(gusla.sweep_cells, "table", shifted)
    with pytest.raises(SweepError, match=f"cases.toml: {pair.name} does not read back as written"):
        new_sweep(HAND, SIZES, "cases.toml")


def test_toml_value_refuses_an_unknown_type():
    print("writing values of each kind, then a set")
    assert [toml_value(value) for value in (True, 4, 6.7, "pfet", (("RZ", 6),))] == \
        ["true", "4", "6.7", '"pfet"', '[["RZ", 6]]']
    with pytest.raises(TypeError, match="has no TOML form"):
        toml_value({1, 2})


def test_committed_sweep_reads_with_the_generated_part():
    print("reading the committed sweep whole")
    cells = read_sweep(SWEEP)
    names = [cell.name for cell in cells]
    assert len(names) == len(set(names))
    with pytest.raises(SweepError, match="is listed again"):
        parse_sweep(SWEEP.read_text() + "\n" + "\n".join(table(Opamp(SIZES).pair)) + "\n", "cases")
