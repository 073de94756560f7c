# Primitive bench decks

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mim import MimArray
from gusla.primitives.mirror import Mirror
from gusla.primitives.resistor import ResistorArray
from tests.conftest import ROOT, kit_parameter, run_ngspice

BENCHES = ROOT / "benches"
MODELS = ROOT / "tests" / "benches"
GENERATOR = BENCHES / "make_decks.py"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

# Name one pair and one mirror of the sweep, which the test models stand in for
TEST_SWEEP = """[[diffpair]]
type = "nfet"
w = 1
l = 1
fingers = 2

[[mirror]]
type = "nfet"
w = 2
l = 1
ratio = [1, 4]
"""

# Name the MIM arrays and resistor arrays that the test models stand in for
MIM_UNIT = """[[mim_array]]
w = 10
l = 10
rows = 1
columns = 1
"""
MIM_SWEEP = MIM_UNIT + """
[[mim_array]]
w = 10
l = 10
rows = 2
columns = 2
"""
MATCHED_MIM_SWEEP = MIM_UNIT + """
[[mim_array]]
w = 10
l = 10
rows = 2
columns = 4
capacitors = [["A", 4], ["B", 4]]
ring = true
"""
RESISTOR_SWEEP = """[[resistor_array]]
w = 1.41
l = 10
resistors = [["R", 4]]
"""


# Match the printed figures
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def load_generator():
    """Import benches/make_decks.py, which is a script and not a package."""
    spec = importlib.util.spec_from_file_location("make_decks", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generate(tmp_path, text=TEST_SWEEP + MIM_SWEEP + RESISTOR_SWEEP):
    """Write a sweep and run the generator on it; return the finished process and the output folder."""
    cases = tmp_path / "cases.toml"
    cases.write_text(text)
    output = tmp_path / "decks"
    done = subprocess.run([sys.executable, str(GENERATOR), "--cases", str(cases), "--output", str(output)],
                          capture_output=True, text=True, cwd=tmp_path)
    return done, output


def limit(row):
    """Return the locked max of a spec row."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


def simulate(folder, deck, model=None):
    """Run a generated deck at tt on a test model, as signoff would, in its own folder.

    Returns the log and the figures printed, {name: [values]}, or None for the figures
    when ngspice failed.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")

    # Put the models, temperature and supply where signoff puts them
    body = deck.read_text().split("\n", 1)[1]
    lines = [f"* {deck.name} on {model.name if model else 'no model'}",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".temp 27",
             ".param vdd=3.3"]
    if model:
        lines.append(f'.include "{model}"')
    log, clean = run_ngspice(folder, "\n".join(lines) + "\n" + body)
    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(float(value))
    if not clean:
        return log, None
    return log, figures


def write_model(path, title, name, ports, devices):
    """Write a test-only subcircuit of repeated kit nfets, each group (nets, count), sized as its name gives."""
    size = re.search(r"_w(\d+)_l(\d+)_", name)
    lines = [f"* Test-only model with a deliberate error: {title}", f".subckt {name} {ports}"]
    number = 0
    for nets, count in devices:
        for _ in range(count):
            number += 1
            lines.append(f"XM{number} {nets} sky130_fd_pr__nfet_g5v0d10v5 w={size.group(1)} l={size.group(2)}")
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def bench_figures(tmp_path, bench, model, name, sweep):
    """Generate the decks of a test sweep, run one on a model, and return its figures and log."""
    done, output = generate(tmp_path, sweep)
    assert done.returncode == 0, done.stderr
    log, figures = simulate(tmp_path, output / f"{bench}.sp", model)
    assert figures is not None, f"ngspice failed, see {tmp_path / 'run.log'}"
    values = figures.get(name, [])
    print(f"  {bench} on {model.name}: {name} = {', '.join(f'{value:.6g}' for value in values)}")
    return values, log


def one_figure(tmp_path, bench, model, name, sweep=TEST_SWEEP + MIM_SWEEP + RESISTOR_SWEEP):
    """Generate the test sweep's decks, run one on a model, and return its single figure."""
    values, log = bench_figures(tmp_path, bench, model, name, sweep)
    assert len(values) == 1, log
    return values[0]


def unit_capacitance(w, l):
    """Return one cap_mim_m3_1 unit's capacitance in F at the typical corner, by hand."""
    area = kit_parameter("parameters_cap_nom.spice", "sw_cap_mim_ca")
    edge = kit_parameter("parameters_cap_nom.spice", "sw_cap_mim_dw") * 1e6
    return area * (w + edge) * (l + edge)


def unit_resistance(w, l, temperature=27):
    """Return one res_high_po unit's resistance in Ohm at the typical corner, by hand.

    The head is 345.8312 Ohm a square over w + 0.1558 um and the body the sheet resistance
    over (l + 0.247)/w, with w narrowed by 1 nm, as the kit's subcircuit takes them; the body's
    tc1 of 0.514e-3 /K about 30 C is applied too.
    """
    sheet = kit_parameter("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    head = 345.8312 * kit_parameter("parameters_res_nom.spice", "sw_poly_head_res")
    width = w - 0.001
    body = sheet * (l + 0.247) / width * (1 + 0.514e-3 * (temperature - 30))
    return head / (width + 0.1558) + body


def write_units(path, title, cells):
    """Write test-only subcircuits of repeated kit devices, {cell: (ports, [(nets, device, w, l)])}."""
    lines = [f"* Test-only model with a deliberate error: {title}"]
    for cell, (ports, devices) in cells.items():
        lines.append(f".subckt {cell} {ports}")
        for number, (nets, device, w, l) in enumerate(devices, start=1):
            lines.append(f"X{number} {nets} {device} w={w} l={l}")
        lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def mim_units(nets, count, w=10, l=10):
    """Return count cap_mim_m3_1 units on two nets."""
    return [(nets, "sky130_fd_pr__cap_mim_m3_1", w, l)] * count


def resistor_chain(first, last, lengths, w=1.41):
    """Return res_high_po units in series from one net to another, with inner nets named as gusla names them."""
    prefix = first[:-1]
    nets = [first] + [f"{prefix}_{number}" for number in range(1, len(lengths))] + [last]
    return [(f"{nets[number]} {nets[number + 1]} B", "sky130_fd_pr__res_high_po", w, l)
            for number, l in enumerate(lengths)]


def test_committed_decks_are_current(sweep):
    print("comparing the committed decks in benches/ with a fresh generation")
    fresh = load_generator().decks(sweep, "tests/cases/primitives.toml")
    for name, text in fresh.items():
        assert (BENCHES / name).read_text() == text, f"benches/{name} is stale: run benches/make_decks.py"


def test_every_cell_prints_one_figure(sweep):
    print("counting the cells and figures of the committed decks")
    for kind, deck, figure in ((DiffPair, "diffpair.sp", "imbalance_pct"), (Mirror, "mirror.sp", "ratio_error_pct"),
                               (MimArray, "mim.sp", "ratio_error_pct"),
                               (ResistorArray, "resarray.sp", "ratio_error_pct")):
        text = (BENCHES / deck).read_text()
        names = [cell.name for cell in sweep if isinstance(cell, kind)]
        assert names
        for cell in (cell for cell in sweep if isinstance(cell, kind)):
            instances = len(cell.capacitors) if kind is MimArray else 1
            assert len(re.findall(rf"(?m)^X\S+ .* {cell.name}$", text)) == instances, cell.name
        assert text.count(f"print {figure}\n") == len(names)
        assert text.split("\n")[1] == "* Generated by benches/make_decks.py from tests/cases/primitives.toml. Do not edit."


def test_pair_bench_reads_a_2_to_3_pair(tmp_path):
    print("running the pair bench on a pair of 2 fingers against 3, expecting 40 %")
    value = one_figure(tmp_path, "diffpair", MODELS / "pair_2to3.spice", "imbalance_pct")
    assert value == pytest.approx(40, rel=5e-3)


def test_mirror_bench_reads_a_1_to_3_mirror(tmp_path):
    print("running the mirror bench on a 1:4 mirror drawn 1:3, expecting 25 %")
    value = one_figure(tmp_path, "mirror", MODELS / "mirror_1to3.spice", "ratio_error_pct")
    assert value == pytest.approx(25, rel=5e-3)


def test_pair_just_past_the_limit_fails(tmp_path):
    maximum = limit("pair_balance")
    print(f"running the pair bench on a pair of 199 devices against 200, expecting 0.5013 % > {maximum} %")
    model = write_model(tmp_path / "pair_past_limit.spice", "199 devices against 200",
                        "nfet_pair_w1_l1_f2_d1", "D1 D2 G1 G2 S B", [("D1 G1 S B", 199), ("D2 G2 S B", 200)])
    value = one_figure(tmp_path, "diffpair", model, "imbalance_pct")
    assert value == pytest.approx(100 / 199.5, rel=1e-3)
    assert value > maximum


def test_mirror_just_past_the_limit_fails(tmp_path):
    maximum = limit("mirror_ratio")
    print(f"running the mirror bench on a 1:4 mirror drawn 24:97, expecting 1.042 % > {maximum} %")
    model = write_model(tmp_path / "mirror_past_limit.spice", "a 1:4 mirror drawn 24:97",
                        "nfet_mirror_w2_l1_r1to4_d1", "DIN DOUT S B", [("DIN DIN S B", 24), ("DOUT DIN S B", 97)])
    value = one_figure(tmp_path, "mirror", model, "ratio_error_pct")
    assert value == pytest.approx(100 * (97 / 96 - 1), rel=1e-3)
    assert value > maximum


@pytest.mark.parametrize("unit_first", [True, False])
def test_mim_bench_reads_an_open_unit(tmp_path, unit_first):
    print(f"running the MIM bench on a 2 x 2 array with one top plate open, its unit array "
          f"{'before' if unit_first else 'after'} it, expecting 0 % and 25 %")
    arrays = MIM_SWEEP if unit_first else MIM_SWEEP.removeprefix(MIM_UNIT) + "\n" + MIM_UNIT
    values, log = bench_figures(tmp_path, "mim", MODELS / "mim_one_open.spice", "ratio_error_pct",
                                TEST_SWEEP + arrays + RESISTOR_SWEEP)
    assert len(values) == 2, log
    unit, array = values if unit_first else values[::-1]
    assert unit == pytest.approx(0, abs=1e-6)
    assert array == pytest.approx(25, rel=1e-4)


@pytest.mark.parametrize("counts, worse", [((3, 2), 50), ((2, 3), 50), ((4, 3), 25), ((3, 4), 25)])
def test_mim_bench_prints_the_worse_capacitor(tmp_path, counts, worse):
    print(f"running the MIM bench on a matched array drawn with {counts[0]} and {counts[1]} of 4 units, "
          f"expecting {worse} %")
    model = write_units(tmp_path / "matched.spice", f"a 4 + 4 array drawn {counts[0]} + {counts[1]}", {
        "mim_w10_l10_1x1_c1": ("C_TOP C_BOTTOM", mim_units("C_TOP C_BOTTOM", 1)),
        "mim_w10_l10_2x4_a4_b4_ring": ("A_TOP A_BOTTOM B_TOP B_BOTTOM",
                                       mim_units("A_TOP A_BOTTOM", counts[0]) + mim_units("B_TOP B_BOTTOM", counts[1])),
    })
    values, log = bench_figures(tmp_path, "mim", model, "ratio_error_pct",
                                TEST_SWEEP + MATCHED_MIM_SWEEP + RESISTOR_SWEEP)
    assert len(values) == 2, log
    assert values[1] == pytest.approx(worse, rel=1e-4)


def test_mim_just_past_the_limit_fails(tmp_path):
    maximum = limit("mim_ratio")
    print(f"running the MIM bench on a 7 x 7 array of 50 units, expecting 2.041 % > {maximum} %")
    model = write_units(tmp_path / "past_limit.spice", "a 7 x 7 array of 50 units", {
        "mim_w10_l10_1x1_c1": ("C_TOP C_BOTTOM", mim_units("C_TOP C_BOTTOM", 1)),
        "mim_w10_l10_7x7_c49": ("C_TOP C_BOTTOM", mim_units("C_TOP C_BOTTOM", 50)),
    })
    sweep = MIM_UNIT + "\n[[mim_array]]\nw = 10\nl = 10\nrows = 7\ncolumns = 7\n"
    values, log = bench_figures(tmp_path, "mim", model, "ratio_error_pct", TEST_SWEEP + sweep + RESISTOR_SWEEP)
    assert len(values) == 2, log
    assert values[1] == pytest.approx(100 / 49, rel=1e-4)
    assert values[1] > maximum


def test_mim_unit_against_hand_calculation(tmp_path):
    expected = unit_capacitance(10, 10)
    print(f"reading a 10 x 10 um unit from the MIM bench, expecting {expected * 1e15:.2f} fF by hand")
    model = write_units(tmp_path / "units.spice", "none, every unit is whole", {
        "mim_w10_l10_1x1_c1": ("C_TOP C_BOTTOM", mim_units("C_TOP C_BOTTOM", 1)),
        "mim_w10_l10_2x2_c4": ("C_TOP C_BOTTOM", mim_units("C_TOP C_BOTTOM", 4)),
    })
    values, log = bench_figures(tmp_path, "mim", model, "ratio_error_pct", TEST_SWEEP + MIM_SWEEP + RESISTOR_SWEEP)
    found = re.search(r"^mim_w10_l10_1x1_c1: C (\S+) fF in 1 unit$", log, re.M)
    assert found, log
    measured = float(found.group(1)) * 1e-15
    print(f"  measured {measured * 1e15:.2f} fF")
    assert measured == pytest.approx(expected, rel=0.05)
    assert values == pytest.approx([0, 0], abs=1e-6)


def test_resistor_bench_reads_a_shorted_unit(tmp_path):
    print("running the resistor array bench on 4 units with the third shorted, expecting 25 %")
    value = one_figure(tmp_path, "resarray", MODELS / "resistor_one_shorted.spice", "ratio_error_pct")
    assert value == pytest.approx(25, rel=1e-4)


@pytest.mark.parametrize("counts, worse", [((3, 3), 50), ((2, 2), 50), ((2, 3), 25), ((4, 4), 100)])
def test_resistor_bench_prints_the_worse_resistor(tmp_path, counts, worse):
    print(f"running the resistor array bench on a 2 + 4 array drawn {counts[0]} + {counts[1]}, expecting {worse} %")
    model = write_units(tmp_path / "pair.spice", f"a 2 + 4 array drawn {counts[0]} + {counts[1]}", {
        "res_w1p41_l10_a2_b4_d1": ("A1 A2 B1 B2 B", resistor_chain("A1", "A2", [10] * counts[0])
                                   + resistor_chain("B1", "B2", [10] * counts[1])),
    })
    sweep = TEST_SWEEP + MIM_SWEEP + '[[resistor_array]]\nw = 1.41\nl = 10\nresistors = [["A", 2], ["B", 4]]\n'
    assert one_figure(tmp_path, "resarray", model, "ratio_error_pct", sweep) == pytest.approx(worse, rel=1e-4)


def test_resistor_just_past_the_limit_fails(tmp_path):
    maximum = limit("res_ratio")
    expected = 100 * (unit_resistance(1.41, 10.25) - unit_resistance(1.41, 10)) / (2 * unit_resistance(1.41, 10))
    print(f"running the resistor array bench on 2 units whose second is 0.25 um long, expecting "
          f"{expected:.3f} % > {maximum} % by hand")
    model = write_units(tmp_path / "past_limit.spice", "a second unit 0.25 um too long", {
        "res_w1p41_l10_r2_d1": ("R1 R2 B", resistor_chain("R1", "R2", [10, 10.25])),
    })
    sweep = TEST_SWEEP + MIM_SWEEP + RESISTOR_SWEEP.replace('["R", 4]', '["R", 2]')
    value = one_figure(tmp_path, "resarray", model, "ratio_error_pct", sweep)
    assert value == pytest.approx(expected, rel=0.02)
    assert value > maximum


def test_resistor_unit_against_hand_calculation(tmp_path):
    expected = unit_resistance(1.41, 10)
    print(f"reading a unit of w 1.41 um and l 10 um from the resistor array bench, expecting {expected:.1f} Ohm by hand")
    model = write_units(tmp_path / "units.spice", "none, every unit is whole", {
        "res_w1p41_l10_r4_d1": ("R1 R2 B", resistor_chain("R1", "R2", [10] * 4)),
    })
    done, output = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    log, figures = simulate(tmp_path, output / "resarray.sp", model)
    assert figures is not None, log
    found = re.search(r"^res_w1p41_l10_r4_d1: unit (\S+) Ohm$", log, re.M)
    assert found, log
    measured = float(found.group(1))
    print(f"  measured {measured:.1f} Ohm")
    assert measured == pytest.approx(expected, rel=0.05)
    assert figures["ratio_error_pct"] == pytest.approx([0], abs=1e-6)


def test_missing_cell_fails_the_run(tmp_path):
    print("running the mirror bench with no mirror subcircuit, expecting an ngspice error")
    done, output = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    log, figures = simulate(tmp_path, output / "mirror.sp")
    assert figures is None
    assert "unknown subckt" in log and "ratio_error_pct =" not in log


@pytest.mark.parametrize("text, message", [
    ('[[mirror]]\ntype = "nfet"\nw = 2\nl = \n', ":4: not valid TOML"),
    ('[[mirror]]\ntype = "nfet"\nw = 2\nl = 1\nratio = [1, 9]\n', ":1: ratio = (1, 9) is out of range"),
    ('[[mos]]\ntype = "nfet"\nw = 1\nl = 1\n', ": the sweep lists no diffpair"),
    (TEST_SWEEP.split("[[mirror]]")[0], ": the sweep lists no mirror"),
    (TEST_SWEEP + MIM_SWEEP, ": the sweep lists no resarray"),
    (TEST_SWEEP + RESISTOR_SWEEP, ": the sweep lists no mim"),
    (TEST_SWEEP + MIM_SWEEP.removeprefix(MIM_UNIT) + RESISTOR_SWEEP,
     ": mim_w10_l10_2x2_c4 has no 1 x 1 array of its unit size in the sweep to compare with"),
])
def test_garbled_sweep_fails_the_generator(tmp_path, text, message):
    print(f"generating decks from a garbled sweep, expecting '{message}'")
    done, output = generate(tmp_path, text)
    assert done.returncode == 2
    assert f"{tmp_path / 'cases.toml'}{message}" in done.stderr, done.stderr
    assert not output.exists()


def test_missing_sweep_fails_the_generator(tmp_path):
    print("generating decks from a missing sweep")
    output = tmp_path / "decks"
    done = subprocess.run([sys.executable, str(GENERATOR), "--cases", str(tmp_path / "absent.toml"),
                           "--output", str(output)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 2
    assert f"{tmp_path / 'absent.toml'}: can't read the sweep" in done.stderr
    assert not output.exists()
