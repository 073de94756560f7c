# Primitive bench decks

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mirror import Mirror
from tests.conftest import ROOT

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

# Copy what signoff puts in ngspice's start-up file for sky130
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Match the log lines that void a run, and the printed figures
ERROR = re.compile(r"^\s*(Error|error:|Fatal)|Simulation interrupted|no simulations run", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def load_generator():
    """Import benches/make_decks.py, which is a script and not a package."""
    spec = importlib.util.spec_from_file_location("make_decks", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generate(tmp_path, text=TEST_SWEEP):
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
    run = folder / "run.sp"
    run.write_text("\n".join(lines) + "\n" + body)
    (folder / ".spiceinit").write_text(SPICE_INIT)

    # Run one ngspice on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(run)], capture_output=True, text=True, cwd=folder,
                          env=environment, timeout=120)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(float(value))
    if done.returncode or ERROR.search(log):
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


def one_figure(tmp_path, bench, model, name):
    """Generate the test sweep's decks, run one on a model, and return its single figure."""
    done, output = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    log, figures = simulate(tmp_path, output / f"{bench}.sp", model)
    assert figures is not None, f"ngspice failed, see {tmp_path / 'run.log'}"
    assert len(figures.get(name, [])) == 1, log
    value = figures[name][0]
    print(f"  {bench} on {model}: {name} = {value:.6g}")
    return value


def test_committed_decks_are_current(sweep):
    print("comparing benches/diffpair.sp and benches/mirror.sp with a fresh generation")
    fresh = load_generator().decks(sweep, "tests/cases/primitives.toml")
    for name, text in fresh.items():
        assert (BENCHES / name).read_text() == text, f"benches/{name} is stale: run benches/make_decks.py"


def test_every_cell_prints_one_figure(sweep):
    print("counting the cells and figures of the committed decks")
    for kind, deck, figure in ((DiffPair, "diffpair.sp", "imbalance_pct"), (Mirror, "mirror.sp", "ratio_error_pct")):
        text = (BENCHES / deck).read_text()
        names = [cell.name for cell in sweep if isinstance(cell, kind)]
        assert names
        for name in names:
            assert len(re.findall(rf"(?m)^X\S+ .* {name}$", text)) == 1, name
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
