# Shared test fixtures

import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from gusla import tech

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path("sky130A/libs.tech/combined/continuous")
SWEEP = ROOT / "tests" / "cases" / "primitives.toml"

# Copy what signoff puts in ngspice's start-up file for sky130
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Match the log lines that void a run
NGSPICE_ERROR = re.compile(r"^\s*(Error|error:|Fatal)|Simulation interrupted|no simulations run", re.M)

# Match the lines "name = number" that meas and echo print
FIGURE = re.compile(r"^(\w+) *= *(\S*)\s*$", re.M)


def read_layout(data):
    """Read GDS bytes into a klayout.db layout."""
    import tempfile
    with tempfile.NamedTemporaryFile(suffix=".gds") as handle:
        handle.write(data)
        handle.flush()
        layout = kdb.Layout()
        layout.read(handle.name)
    return layout


def region(layout, layer):
    """Return the merged region of one layer in the top cell."""
    top = layout.top_cell()
    found = kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))
    found.merge()
    return found


def build_refused(tmp_path, capsys, text):
    """Build a sweep that must be refused, and return its error after checking that nothing was written."""
    from gusla.cli import main
    cases = tmp_path / "cases.toml"
    cases.write_text(text)
    build = tmp_path / "build"
    config = tmp_path / "primitives.toml"
    status = main(["build", "--cases", str(cases), "--build", str(build), "--config", str(config)])
    assert status != 0
    assert not build.exists() and not config.exists()
    return capsys.readouterr().err.replace(str(cases), "cases.toml")


@pytest.fixture(scope="session")
def sweep():
    from gusla.sweep import read_sweep
    return read_sweep(SWEEP)



def read_gates(layout):
    """Return every gate of the top cell, left to right, with the nets of its gate and both sides.

    KLayout traces poly, the diffusion beside the gates, li1, met1 and met2 up to the port
    labels, so the nets are read back from the layout alone.  Each gate is a dict of its
    x centre and area in um and um2 and the net names gate, left and right.
    """
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    shapes = {layer: extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")
              for layer in (tech.DIFF, tech.POLY, tech.LICON, tech.TAP, tech.LI1, tech.MCON, tech.MET1,
                            tech.VIA1, tech.MET2)}
    labels = [extractor.make_text_layer(layout.layer(*tech.MET1_LABEL), "met1_label"),
              extractor.make_text_layer(layout.layer(*tech.MET2_LABEL), "met2_label")]

    # Cut the diffusion at the gates into sources and drains
    sides = shapes[tech.DIFF] - shapes[tech.POLY]
    extractor.register(sides, "sides")
    stack = (sides, shapes[tech.POLY], shapes[tech.TAP], shapes[tech.LICON], shapes[tech.LI1],
             shapes[tech.MCON], shapes[tech.MET1], shapes[tech.VIA1], shapes[tech.MET2])
    for layer in stack:
        extractor.connect(layer)
    for lower in (sides, shapes[tech.POLY], shapes[tech.TAP]):
        extractor.connect(lower, shapes[tech.LICON])
    for lower, upper in zip(stack[3:], stack[4:]):
        extractor.connect(lower, upper)
    extractor.connect(shapes[tech.MET1], labels[0])
    extractor.connect(shapes[tech.MET2], labels[1])
    extractor.extract_netlist()

    # Probe the poly and both sides of every gate
    gates = []
    dbu = layout.dbu
    found = region(layout, tech.POLY) & region(layout, tech.DIFF)
    for polygon in sorted(found.each(), key=lambda shape: shape.bbox().left):
        box = polygon.bbox()
        middle = box.center().y
        nets = {}
        for name, layer, x in (("gate", shapes[tech.POLY], box.center().x),
                               ("left", sides, box.left - 10), ("right", sides, box.right + 10)):
            net = extractor.probe_net(layer, kdb.Point(x, middle))
            nets[name] = net.expanded_name() if net else None
        gates.append(dict(nets, x=box.center().x * dbu, area=polygon.area() * dbu * dbu))
    return gates


def kit_parameter(file, name):
    """Return the nominal value of a kit parameter, the number before its corner term."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's model parameters can't be found")
    path = Path(pdk) / KIT_MODELS / file
    found = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor", path.read_text(), re.M)
    assert found, f"{path} has no nominal value of {name}"
    return float(found.group(1))


def run_ngspice(folder, text, name="run"):
    """Run one deck in ngspice on one thread in its own folder.

    Writes NAME.sp and NAME.log in the folder and returns the log and whether the run was
    clean, that is ngspice exited with 0 and logged no error.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          env=environment, timeout=300)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode == 0 and not NGSPICE_ERROR.search(log)


def run_bench(folder, deck, model, body=None, parameters=None):
    """Run a bench deck on a test model as signoff would, and return the log, its status and its figures.

    The deck is a title line, the supply and parameters that signoff gives, the model and the
    bench's body after its title line.  The figures are {name: [printed values]}.
    """
    text = body if body is not None else deck.read_text()
    lines = [f"* {deck.stem} bench on {model.name}", ".param vdd=3.3"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines.append(f'.include "{model}"')
    log, clean = run_ngspice(folder, "\n".join(lines) + "\n" + text.split("\n", 1)[1])
    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(value)
    return log, clean, figures


def figure(figures, name, folder):
    """Return a figure that the bench printed once as a number."""
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times, see {folder / 'run.log'}"
    try:
        return float(values[0])
    except ValueError:
        pytest.fail(f"{name} = {values[0]!r} is not a number, see {folder / 'run.log'}")


def printed_figures(folder, deck, model, parameters=None):
    """Run a bench on a clean ngspice run and return {name: number} of the figures it printed once each."""
    log, clean, figures = run_bench(folder, deck, model, parameters=parameters)
    assert clean, f"ngspice failed, see {folder / 'run.log'}"
    return log, {name: figure(figures, name, folder) for name in figures}
