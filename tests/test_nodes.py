# Node capacitance report

import math
import subprocess
from dataclasses import dataclass

import klayout.db as kdb
import pytest

from gusla import tech
from gusla.cli import main
from gusla.studies.nodes import farads, node_loads, run_nodes
from gusla.primitive import Box, box_in_units, label_layers
from gusla.primitives.mos import Mos
from tests.conftest import ROOT, run_ngspice

DATA = ROOT / "tests" / "data" / "nodes"
FIXTURE = DATA / "opamp.spice"

# Use Magic's met2 values to the substrate, from the kit's sky130A.tech, extract style ngspice
MET2_AREA_AF_PER_UM2 = 17.5
MET2_EDGE_AF_PER_UM = 37.76

# Draw the trial's lone met2 wire 16 um from the devices, beyond Magic's 8 um coupling halo
WIRE = Box(0, 20, 50, 22)

# Read the second simulation's currents at 1 MHz, where the trial's wire resistance moves nothing
AC_HZ = 1e6


@dataclass(frozen=True)
class Node:
    """A node of the wiring budget, with the fields of the op-amp's own."""

    net: str
    title: str
    budget_ff: float
    allowance_ff: float | None


# Give the fixture's six nodes budgets equal to their hand-summed totals
FIXTURE_TOTALS = {"TAIL": 13.7, "G6": 10.9, "G7": 9.1, "LOAD": 2.3, "CZ": 23.87, "OUT": 36.37}
ALLOWANCES = {"TAIL": 60.0, "G6": 20.0, "G7": 20.0}


def fixture_nodes(**budgets):
    """Return the fixture's six nodes at their totals, with some budgets changed."""
    return [Node(net, f"{net.lower()} node", budgets.get(net, total), ALLOWANCES.get(net))
            for net, total in FIXTURE_TOTALS.items()]


def report(capsys, path, nodes):
    """Run the report and return its status and its output, shown again for the test log."""
    status = run_nodes(path, nodes)
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def table(out, net):
    """Return {row: text} of one node's table in the report."""
    lines = out.split(f"\n{net} (", 1)[1].split("\n\n", 1)[0].splitlines()[2:]
    return dict(line.split() for line in lines)


def write_netlist(path, lines):
    """Write a one-subcircuit netlist of the given element lines."""
    path.write_text("* test netlist\n.subckt opamp VDD VSS OUT\n" + "\n".join(lines) + "\n.ends opamp\n")
    return path


# Read SPICE values with each scale suffix

@pytest.mark.parametrize("text, value", [
    ("2t", 2e12), ("2g", 2e9), ("2meg", 2e6), ("2MEG", 2e6), ("2k", 2e3), ("2m", 2e-3), ("2u", 2e-6),
    ("2n", 2e-9), ("2p", 2e-12), ("2f", 2e-15), ("2F", 2e-15), ("2a", 2e-18), ("1.5e-15", 1.5e-15),
    ("0.14476f", 0.14476e-15), (".5p", 0.5e-12), ("3", 3.0), ("1pF", 1e-12), ("1e3f", 1e-12),
])
def test_value_suffixes(text, value):
    print(f"reading {text}")
    assert farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["5,2f", "1.2x", "f", "", "-1f", "1..2f", "1e-15ff2", "abc"])
def test_garbled_value_is_refused(text):
    print(f"reading {text!r}")
    assert farads(text) is None


# Sum the fixture's pieces, grounds and couplings

def test_fixture_at_its_budgets_passes(capsys):
    status, out, _ = report(capsys, FIXTURE, fixture_nodes())
    assert status == 0
    for net, total in FIXTURE_TOTALS.items():
        assert float(table(out, net)["total"]) == pytest.approx(total, abs=1e-9)
    assert "gusla nodes: pass: 6 nodes within their budgets" in out


def test_pieces_sum_into_their_net():
    print("reading TAIL, whose three pieces hold 7 fF between two of them")
    tail = node_loads(FIXTURE, fixture_nodes())[0]
    assert (tail.name, tail.pieces) == ("tail", 3)
    assert tail.ground_ff == pytest.approx(4 + 1.5 + 0.5)
    assert dict(tail.couplings) == pytest.approx({"g6": 2 + 1.2, "INP": 2.5, "VDD": 1.1, "load": 0.9})
    assert tail.total_ff == pytest.approx(13.7)


def test_ground_counts_vss_the_substrate_and_node_zero(capsys):
    status, out, _ = report(capsys, FIXTURE, fixture_nodes())
    assert status == 0
    assert "ground is VSS, 0, gnd and untied_substrate" in out
    rows = {net: table(out, net) for net in FIXTURE_TOTALS}
    assert [rows[net]["ground"] for net in FIXTURE_TOTALS] == ["6.000", "5.000", "2.000", "1.000", "14.000", "20.000"]
    for row in rows.values():
        assert not {"VSS", "0", "gnd", "untied_substrate"} & set(row)


def test_allowance_is_none_where_the_sizing_has_none(capsys):
    _, out, _ = report(capsys, FIXTURE, fixture_nodes())
    assert table(out, "TAIL")["allowance"] == "60.000"
    assert table(out, "CZ")["allowance"] == "none"


@pytest.mark.parametrize("larger_first", [True, False])
def test_other_nets_sorted_largest_first(tmp_path, capsys, larger_first):
    lines = ["C1 tail big 2.5f", "C2 tail small 1.5f", "C3 tail VSS 1f"]
    if not larger_first:
        lines = lines[1::-1] + lines[2:]
    print(f"couplings in the order {lines}")
    path = write_netlist(tmp_path / "opamp.spice", lines)
    status, out, _ = report(capsys, path, [Node("TAIL", "tail node", 10, None)])
    assert status == 0
    assert list(table(out, "TAIL")) == ["ground", "big", "small", "total", "budget", "allowance"]


# Gate on the budget

def test_node_just_over_its_budget_fails(capsys):
    status, out, _ = report(capsys, FIXTURE, fixture_nodes(TAIL=13.69))
    assert status == 1
    assert "TAIL (tail node), tail in 3 pieces: over" in out
    assert "G6 (g6 node), g6 in 2 pieces: pass" in out
    assert "gusla nodes: over: TAIL over its budget" in out


def test_two_nodes_over_are_both_named(capsys):
    status, out, _ = report(capsys, FIXTURE, fixture_nodes(G7=9.09, OUT=36.36))
    assert status == 1
    assert "gusla nodes: over: G7, OUT over their budgets" in out


# Fail on inputs that the report can't use

def test_missing_node_fails(capsys):
    status, out, err = report(capsys, DATA / "opamp_no_cz.spice", fixture_nodes())
    assert status == 1 and not out
    assert "opamp_no_cz.spice: no capacitor touches the node CZ or its pieces CZ__*" in err


def test_garbled_capacitor_line_fails(capsys):
    status, out, err = report(capsys, DATA / "opamp_garbled.spice", fixture_nodes())
    assert status == 1 and not out
    assert "opamp_garbled.spice: line 7: Cw1 g6 VSS 5,2f: can't read the capacitor" in err


@pytest.mark.parametrize("line", ["C1 tail VSS", "C1 tail VSS 1f m=2", "C1 tail"])
def test_capacitor_line_of_other_form_fails(tmp_path, capsys, line):
    path = write_netlist(tmp_path / "opamp.spice", ["C0 tail VSS 2f", line])
    status, _, err = report(capsys, path, [Node("TAIL", "tail node", 10, None)])
    assert status == 1
    assert f"line 4: {line}: can't read the capacitor" in err


def test_missing_netlist_fails(tmp_path, capsys):
    path = tmp_path / "absent.spice"
    status, out, err = report(capsys, path, fixture_nodes())
    assert status == 1 and not out
    assert f"{path}: can't read the netlist (No such file or directory)" in err


@pytest.mark.parametrize("kind", ["folder", "binary"])
def test_unreadable_netlist_fails(tmp_path, capsys, kind):
    path = tmp_path / "opamp.spice"
    if kind == "folder":
        path.mkdir()
    else:
        path.write_bytes(b"\x80\xff\xfe C1 tail VSS 1f\n")
    status, _, err = report(capsys, path, fixture_nodes())
    assert status == 1
    assert f"{path}: can't read the netlist" in err


@pytest.mark.parametrize("text, says", [
    ("* no subcircuit\nC1 tail VSS 1f\n", "holds 0 subcircuits"),
    (".subckt a X\nC1 tail VSS 1f\n.ends\n.subckt b Y\n.ends\n", "holds 2 subcircuits"),
    ("C1 tail VSS 1f\n.subckt opamp OUT\n.ends\n", "line 1: C1 tail VSS 1f: a capacitor outside the subcircuit"),
])
def test_netlist_of_other_shape_fails(tmp_path, capsys, text, says):
    path = tmp_path / "opamp.spice"
    path.write_text(text)
    status, _, err = report(capsys, path, [Node("TAIL", "tail node", 10, None)])
    assert status == 1
    assert says in err


def test_node_without_budget_fails(capsys):
    status, _, err = report(capsys, FIXTURE, [Node("TAIL", "tail node", None, None)])
    assert status == 1
    assert "the node TAIL has no budget" in err


# Run the command

def test_command_reads_the_netlist_option(monkeypatch, capsys):
    monkeypatch.setattr("gusla.blocks.wiring.NODES", tuple(fixture_nodes(CZ=23.86)))
    status = main(["nodes", "--netlist", str(FIXTURE)])
    out, err = capsys.readouterr()
    print(out + err)
    assert status == 1
    assert out.startswith(f"gusla nodes: {FIXTURE}, ground is")
    assert "gusla nodes: over: CZ over its budget" in out


def test_command_reads_the_committed_nodes_in_order(capsys):
    from gusla.blocks.wiring import NODES
    main(["nodes", "--netlist", str(FIXTURE)])
    out = capsys.readouterr().out
    print(out)
    titles = [line.split(" (", 1)[0] for line in out.splitlines() if line.endswith((": pass", ": over"))]
    assert titles == [node.net for node in NODES] == ["TAIL", "G6", "G7", "LOAD", "CZ", "OUT"]


def test_command_help_says_when_it_fails(capsys):
    with pytest.raises(SystemExit):
        main(["nodes", "--help"])
    out = " ".join(capsys.readouterr().out.split())
    print(out)
    assert "Exits with 1 when a node's total is over its budget" in out
    assert "(default build/extracted/opamp.spice)" in out


# Extract a trial layout with signoff and hold the report to hand and ngspice figures

def draw_trial(path, name):
    """Write the GDS of a top cell and return its schematic.

    The cell holds two nfets, a met2 route MID from one's drain to the other's gate and a lone
    met2 wire W. Its ports are IN, OUT, S1, S2, VSS and W. MID is inside, so Magic names it in
    lower case.
    """
    device = Mos("nfet", w=1, l=1, fingers=2)
    drawing = device.drawing()
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    scale = 1 / layout.dbu
    child = device.draw(layout)
    top = layout.create_cell(name)
    pitch = drawing.extent().width + 1.0
    for x in (0, pitch):
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(round(x * scale), 0)))
    pins = {port: box for port, _, box in drawing.pins}

    def add(layer, box):
        top.shapes(layout.layer(*layer)).insert(box_in_units(box, scale))

    def label(port, layer, box):
        pin_layer, text_layer = label_layers(layer)
        add(layer, box)
        add(pin_layer, box)
        centre = box_in_units(box, scale).center()
        top.shapes(layout.layer(*text_layer)).insert(kdb.Text(port, kdb.Trans(centre.x, centre.y)))

    def via(x, y):
        add(tech.MET1, Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))
        add(tech.VIA1, Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        add(tech.MET2, Box(x - 0.16, y - 0.16, x + 0.16, y + 0.16))

    # Route the first drain to the second gate on met2
    drain, gate = pins["D"], pins["G"].moved(pitch, 0)
    x1, y1 = (drain.left + drain.right) / 2, (drain.bottom + drain.top) / 2
    x2, y2 = (gate.left + gate.right) / 2, (gate.bottom + gate.top) / 2
    via(x1, y1)
    via(x2, y2)
    add(tech.MET2, Box(x1 - 0.15, y1 - 0.15, x2 + 0.15, y1 + 0.15))
    add(tech.MET2, Box(x2 - 0.15, y2 - 0.15, x2 + 0.15, y1 + 0.15))

    # Label the ports, the lone wire among them
    label("IN", tech.MET1, pins["G"])
    label("S1", tech.MET1, pins["S"])
    label("OUT", tech.MET1, pins["D"].moved(pitch, 0))
    label("S2", tech.MET1, pins["S"].moved(pitch, 0))
    label("VSS", tech.MET1, pins["B"])
    label("W", tech.MET2, WIRE)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    schematic = device.spice() + (f".subckt {name} IN OUT S1 S2 VSS W\n"
                                  f"X1 MID IN S1 VSS {device.name}\nX2 OUT MID S2 VSS {device.name}\n.ends\n")
    return schematic


@pytest.fixture(scope="module")
def trial(tmp_path_factory):
    """Extract the trial once with capacitance alone and once with wire resistance, and return both netlists."""
    folder = tmp_path_factory.mktemp("trial")
    (folder / "build").mkdir()
    cells = {"nodes_trial_c": "c", "nodes_trial_rc": "rc"}
    entries = []
    for name, parasitics in cells.items():
        schematic = draw_trial(folder / "build" / f"{name}.gds", name)
        (folder / "build" / f"{name}.spice").write_text(schematic)
        entries.append(f'[[cell]]\nname = "{name}"\nlayout = "build/{name}.gds"\n'
                       f'schematic = "build/{name}.spice"\nparasitics = "{parasitics}"\n')
    (folder / "trial.toml").write_text('kind = "analog"\nkit = "sky130"\n\n' + "\n".join(entries))

    # Run signoff in the trial's folder, which it takes as the project's root
    print(f"extracting the trial in {folder}")
    done = subprocess.run(["signoff", "extract", "trial.toml", "-j", "1", "--out", "log", "--to", "extracted"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, f"signoff extract failed, see {folder / 'log'}"
    return {parasitics: folder / "extracted" / f"{name}.spice" for name, parasitics in cells.items()}


TRIAL_NODES = [Node("MID", "route from a drain to a gate", 100, None), Node("W", "lone met2 wire", 100, None)]


def test_trial_wire_ground_matches_the_layer_values(trial, capsys):
    area = WIRE.width * WIRE.height
    edge = 2 * (WIRE.width + WIRE.height)
    by_hand = (MET2_AREA_AF_PER_UM2 * area + MET2_EDGE_AF_PER_UM * edge) / 1000
    status, out, _ = report(capsys, trial["c"], TRIAL_NODES)
    assert status == 0
    wire = table(out, "W")
    print(f"W: {area:g} um2 and {edge:g} um of edge give {by_hand:.3f} fF by hand, "
          f"the report {wire['ground']} fF to ground")
    assert float(wire["ground"]) == pytest.approx(by_hand, rel=0.25)
    assert wire["total"] == wire["ground"]


def test_trial_pieces_sum_to_the_capacitance_alone(trial):
    alone, pieces = (node_loads(trial[kind], TRIAL_NODES)[0] for kind in ("c", "rc"))
    print(f"mid: {alone.pieces} piece with capacitance alone, {pieces.pieces} with wire resistance")
    print(f"  ground {alone.ground_ff:.4f} / {pieces.ground_ff:.4f} fF, total {alone.total_ff:.4f} / "
          f"{pieces.total_ff:.4f} fF, couplings {alone.couplings} / {pieces.couplings}")
    assert alone.name == pieces.name == "mid"
    assert alone.pieces == 1 and pieces.pieces > 1
    assert pieces.ground_ff == pytest.approx(alone.ground_ff, rel=1e-4)
    assert dict(pieces.couplings) == pytest.approx(dict(alone.couplings), rel=1e-4)
    assert pieces.total_ff == pytest.approx(alone.total_ff, rel=1e-4)


def test_trial_figures_match_an_ac_simulation(trial, tmp_path):
    """Drive MID of the extraction with wire resistance in ngspice, hold every port, and read the currents."""
    lines = trial["rc"].read_text().splitlines()
    body = [line for line in lines if not line.lower().startswith((".subckt", ".ends"))]
    ports = ("IN", "OUT", "S1", "S2", "VSS", "W")
    figures = {"total_ff": "vmid", "ground_ff": "vvss", "out_ff": "vout"}

    # Stand a 1 TOhm resistor in for each transistor, so that only the extracted capacitors carry current
    deck = ["* gusla nodes trial, MID driven at 1 MHz",
            ".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b ad=0 pd=0 as=0 ps=0 w=1 l=1",
            "Rstand d s 1e12", ".ends", *body, "Vmid mid 0 dc 0 ac 1"]
    deck += [f"V{port.lower()} {port} 0 dc 0" for port in ports]
    deck += [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    deck += [f"let {name} = abs(imag(i({source}))) / (2 * pi * {AC_HZ:g}) * 1e15" for name, source in figures.items()]
    deck += [f"print {name}" for name in figures] + [".endc", ".end"]
    log, clean = run_ngspice(tmp_path, "\n".join(deck) + "\n")
    assert clean, f"ngspice failed, see {tmp_path / 'run.log'}"
    simulated = {}
    for name in figures:
        found = [line.split("=", 1)[1] for line in log.splitlines() if line.startswith(f"{name} =")]
        assert len(found) == 1, f"{name} printed {len(found)} times, see {tmp_path / 'run.log'}"
        simulated[name] = float(found[0])

    # Compare with the report's sums
    mid = node_loads(trial["rc"], TRIAL_NODES)[0]
    reported = {"total_ff": mid.total_ff, "ground_ff": mid.ground_ff, "out_ff": dict(mid.couplings)["OUT"]}
    for name, value in reported.items():
        print(f"mid {name}: report {value:.4f}, ngspice {simulated[name]:.4f}")
        assert value == pytest.approx(simulated[name], rel=0.01)
    assert math.isclose(mid.total_ff, mid.ground_ff + sum(value for _, value in mid.couplings))
