# Op-amp guide tables

import importlib.util
import re
import tomllib

import pytest

from tests.conftest import ROOT

GENERATOR = ROOT / "doc" / "make_opamp_tables.py"


def load_generator():
    """Import doc/make_opamp_tables.py, which is a script and not a package."""
    spec = importlib.util.spec_from_file_location("make_opamp_tables", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tables = load_generator()


def values_csv(folder, skip=None, replace=None, netlist="schematic", other="extracted"):
    """Write a values.csv of every column at every corner, each value unique, and return its path.

    The unique values are on the named netlist, and 999 on the other one.
    """
    lines = ["row,where,value,unit,netlist"]
    number = 0
    for corner in tables.CORNERS:
        for name, condition, _ in tables.COLUMNS:
            number += 1
            where = f"{corner} {condition}".strip()
            if (name, where) == skip:
                continue
            value = replace if (name, where) == ("gbw", "ss_cold") and replace else f"{number}.5"
            lines.append(f"{name},{where},{value},x,{netlist}")
            lines.append(f"{name},{where},999,x,{other}")
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_committed_device_table_is_what_the_generator_writes():
    print("comparing doc/opamp_devices.rst with a fresh table")
    assert (ROOT / "doc" / "opamp_devices.rst").read_text() == tables.devices_text()


def test_device_table_rows_follow_the_sizes_file():
    text = tables.devices_text()
    print(text.splitlines()[0])
    assert "from gusla/blocks/opamp_sizes.toml. Do not edit." in text.splitlines()[0]
    rows = tables.device_rows(tomllib.loads(tables.SIZES.read_text()))
    first = rows[0]
    assert first == ["M1, M2", "input pair (DiffPair)", "pfet", "6.4", "4 a side", "4", "6.91 each"]
    pull_up = next(row for row in rows if row[0] == "MS1")
    assert pull_up[5] == "20 x 5 in series"


def test_figures_table_takes_the_schematic_values(tmp_path):
    text = tables.figures_text(values_csv(tmp_path), "commit abc1234, signoff run signoff/opamp.toml")
    print(text.splitlines()[0])
    assert "from commit abc1234, signoff run signoff/opamp.toml" in text.splitlines()[0]
    assert "999" not in text

    # Check that the tt row holds the values in column order, the 1 us ramp before the 100 us one
    cells = [found.group(1) for found in re.finditer(r"^\s*(?:\* )?- (.*)$", text, re.M)]
    width = len(tables.COLUMNS) + 1
    typical = cells[width:2 * width]
    assert typical == ["tt"] + [f"{number}.5" for number in range(1, width)]


def test_figures_table_takes_the_layout_values_when_asked(tmp_path):
    path = values_csv(tmp_path, netlist="layout", other="schematic")
    text = tables.figures_text(path, "a run", netlist="layout")
    assert "999" not in text and "1.5" in text
    with pytest.raises(tables.TableError, match="no value of dc_gain at tt"):
        tables.figures_text(values_csv(tmp_path, netlist="layout", other="extracted"), "a run")


@pytest.mark.parametrize("case, message", [
    ("missing value", "no value of power_up at ff_hot ramp=100u"),
    ("garbled value", "value 'fast' of row .* is not a number"),
    ("missing column", "no column 'netlist'"),
    ("missing file", "can't read the values"),
])
def test_figures_table_refuses_bad_values(tmp_path, case, message):
    print(f"refusing a values.csv with a {case}")
    if case == "missing value":
        path = values_csv(tmp_path, skip=("power_up", "ff_hot ramp=100u"))
    elif case == "garbled value":
        path = values_csv(tmp_path, replace="fast")
    elif case == "missing column":
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit\ndc_gain,tt,80,dB\n")
    else:
        path = tmp_path / "missing.csv"
    with pytest.raises(tables.TableError, match=message):
        tables.figures_text(path, "a run")


def test_command_exits_with_1_on_bad_input(tmp_path, capsys):
    print("running the figures command on a missing file")
    assert tables.main(["figures", "--values", str(tmp_path / "missing.csv"), "--run", "a run",
                        "--out", str(tmp_path / "out.rst")]) == 1
    assert "ERROR" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_crossings_table_takes_the_corners_of_its_configuration(tmp_path):
    corners = tables.config_corners(str(ROOT / "signoff" / "opamp_crossings.toml"))
    print(f"corners of signoff/opamp_crossings.toml: {', '.join(corners)}")
    assert corners[0] == "tt" and "ss_cold_3v0" in corners and "ff_cold" not in corners
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for name, condition, _ in tables.COLUMNS:
            lines.append(f"{name},{f'{corner} {condition}'.strip()},1,x,schematic")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    text = tables.figures_text(path, "a run", corners)
    assert re.findall(r"^   \* - (\w+)$", text, re.M)[1:] == list(corners)
    with pytest.raises(tables.TableError, match="no value of dc_gain at tt_cold"):
        tables.figures_text(path, "a run")


def test_compare_table_sets_each_schematic_figure_beside_the_layout_one(tmp_path):
    (tmp_path / "schematic").mkdir()
    (tmp_path / "layout").mkdir()
    schematic = values_csv(tmp_path / "schematic", netlist="schematic", other="layout")
    layout = values_csv(tmp_path / "layout", netlist="layout", other="schematic")
    text = tables.compare_text(schematic, layout, "commit abc1234, schematic", "commit abc1234, layout")
    print(text.splitlines()[0])
    assert "from commit abc1234, schematic and commit abc1234, layout" in text.splitlines()[0]

    # Check the tt row: each cell holds the schematic's unique value, then the layout's
    cells = [found.group(1) for found in re.finditer(r"^\s*(?:\* )?- (.*)$", text, re.M)]
    width = len(tables.COLUMNS) + 1
    typical = cells[width:2 * width]
    assert typical == ["tt"] + [f"{number}.5 / {number}.5" for number in range(1, width)]
    with pytest.raises(tables.TableError, match="no value of dc_gain at tt"):
        tables.compare_text(schematic, values_csv(tmp_path), "a", "b")


def test_compare_table_of_the_stretch_rows(tmp_path):
    lines = ["row,where,value,unit,netlist"]
    number = 0
    for corner in tables.CORNERS:
        for name, _, _ in tables.STRETCH_COLUMNS:
            number += 1
            lines += [f"{name},{corner},{number},x,schematic", f"{name},{corner},{number + 100},x,layout"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    text = tables.compare_text(path, path, "a", "b", columns=tables.STRETCH_COLUMNS)
    cells = [found.group(1) for found in re.finditer(r"^\s*(?:\* )?- (.*)$", text, re.M)]
    width = len(tables.STRETCH_COLUMNS) + 1
    assert cells[width:2 * width] == ["tt", "1 / 101", "2 / 102", "3 / 103", "4 / 104"]
