# Op-amp layout

import os
import re
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as kdb
import pytest

import gusla.blocks.opamp as opamp_module
from gusla import tech
from gusla.blocks.opamp import SIZES, Occupancy, Opamp, OpampLayout, box_gap, miller_half, steps
from gusla.checks.connections import WiringError, check_pins
from gusla.primitive import Box
from tests.conftest import ROOT

# Name the layers that only a primitive may draw
DEVICE_LAYERS = {"diff": tech.DIFF, "tap": tech.TAP, "poly": tech.POLY, "nwell": tech.NWELL, "capm": tech.CAPM,
                 "licon": tech.LICON, "poly resistor": tech.POLY_RESISTOR}

# Pair each port's label purpose with its metal
LABELS = {tech.MET1_LABEL: tech.MET1, tech.MET2_LABEL: tech.MET2, tech.MET3_LABEL: tech.MET3,
          tech.MET4_LABEL: tech.MET4}

# Plant the op-amp's patches in a copy, and read the verdict of signoff's LVS on it
PATCHES = [("m6_quarter_width.patch", "PASS"), ("cc_half_open.patch", "PASS"), ("rz_shorted.patch", "FAIL")]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Return the layout of the committed sizes and the path of its GDS."""
    layout = OpampLayout(Opamp())
    path = tmp_path_factory.mktemp("layout") / "opamp.gds"
    path.write_bytes(layout.gds())
    print(f"wrote the op-amp's layout, {layout.width:.2f} x {layout.height:.2f} um, into {path}")
    return layout, path


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top, = layout.top_cells()
    return layout, top


def netlist_calls(text):
    """Count the primitive instances that the op-amp's netlist calls, through its inner blocks.

    A block's body calls only subcircuits of the netlist, and a primitive's body calls kit devices.
    """
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].upper().startswith("X"):
            current.append(words[-1])

    def count(name):
        found = Counter()
        for callee in bodies.get(name, []):
            inner = bodies.get(callee, [])
            if inner and all(call in bodies for call in inner):
                found.update(count(callee))
            else:
                found[callee] += 1
        return found
    return count("opamp")


def port_labels(path):
    """Return each port label of the top cell with the metal it stands on, or raise ValueError."""
    layout, top = read_top(path)
    found = {}
    for label, metal in LABELS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        shapes = kdb.Region(top.shapes(layout.find_layer(*metal))) if layout.find_layer(*metal) is not None \
            else kdb.Region()
        for shape in top.shapes(index).each():
            text = shape.text
            point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            if kdb.Region(point).inside(shapes).is_empty():
                raise ValueError(f"label {text.string} at ({text.x * layout.dbu:.3f}, {text.y * layout.dbu:.3f}) "
                                 f"stands on no {metal} shape of the top cell")
            found[text.string] = (metal, text.x * layout.dbu, text.y * layout.dbu)
    return found


def test_top_cell_holds_one_instance_of_each_netlist_call(drawn):
    layout, path = drawn
    gds, top = read_top(path)
    placed = Counter(gds.cell(instance.cell_index).name for instance in top.each_inst())
    opamp = Opamp()
    calls = netlist_calls(opamp.netlist())
    print(f"{sum(placed.values())} instances of {len(placed)} cells")
    assert placed == calls

    # Count by hand the pair, the resistor array, Cc's two halves, the shared M10 and MC1, and MS1's pieces
    assert placed[opamp.pair.name] == 1
    assert placed[opamp.resistors.name] == 1
    assert placed[opamp.miller.name] == 2
    assert opamp.parts["M10"].name == opamp.bias.parts["MC1"].name and placed[opamp.parts["M10"].name] == 2
    assert placed[opamp.bias.parts["MS1"].name] == 5

    # Count 21 instances of the op-amp's own and 11 of the bias generator's, MS1 as five pieces
    assert sum(placed.values()) == 21 + 11


def test_top_cell_draws_no_device_layer_of_its_own(drawn):
    _, path = drawn
    gds, top = read_top(path)
    for name, layer in DEVICE_LAYERS.items():
        index = gds.find_layer(*layer)
        own = 0 if index is None else top.shapes(index).size()
        print(f"{name}: {own} shapes in the top cell")
        assert own == 0


def test_instances_carry_their_netlist_names(drawn):
    layout, path = drawn
    gds, top = read_top(path)
    names = sorted(instance.property(61) for instance in top.each_inst())
    assert names == sorted(layout.placed)
    assert {"XPAIR", "XLOAD", "XCC1", "XCC2", "XMC1", "XMS1_5"} <= set(names)


def test_ports_are_labelled_on_their_metal_at_the_edges_in_port_order(drawn):
    layout, path = drawn
    found = port_labels(path)
    print(found)
    assert list(found) == ["VDD", "VSS", "INP", "INN", "OUT"]
    assert [port for port, _, _ in layout.drawing.pins] == list(Opamp.ports)
    _, _, y = found["VDD"]
    assert y > layout.height - 2
    _, _, y = found["VSS"]
    assert y < 2
    for port in ("INP", "INN"):
        assert found[port][1] < 1
    assert found["OUT"][1] > layout.width - 1


def test_moved_out_label_is_refused(drawn, tmp_path):
    _, path = drawn
    gds, top = read_top(path)
    index = gds.find_layer(*tech.MET2_LABEL)
    for shape in list(top.shapes(index).each()):
        if shape.text.string == "OUT":
            text = shape.text
            shape.text = kdb.Text("OUT", kdb.Trans(text.x, text.y + 20000))
    moved = tmp_path / "moved.gds"
    gds.write(str(moved))
    with pytest.raises(ValueError, match="label OUT at .* stands on no"):
        port_labels(moved)


def test_every_pin_lies_on_its_net(drawn):
    layout, path = drawn
    faults = check_pins(path, layout.pins())
    print(f"{len(layout.pins())} pins probed, {len(faults)} faults")
    assert faults == []


def test_wiring_check_finds_a_planted_short_and_open(drawn, tmp_path):
    layout, path = drawn
    a = layout.tracks_a
    gds, top = read_top(path)
    met2 = top.shapes(gds.find_layer(*tech.MET2))

    # Join the G6 and G7 tracks by a met2 bar halfway along the stretch where both run
    g6, g7 = (layout.trunks[(net, a[net])] for net in ("G6", "G7"))
    x = (max(min(g6), min(g7)) + min(max(g6), max(g7))) / 2
    met2.insert(kdb.Box(round((x - 0.15) * 1000), round(a["G6"] * 1000), round((x + 0.15) * 1000),
                        round(a["G7"] * 1000)))
    shorted = tmp_path / "shorted.gds"
    gds.write(str(shorted))
    faults = check_pins(shorted, layout.pins())
    print(faults)
    assert any(fault.startswith("short: ") and "G6" in fault and "G7" in fault for fault in faults)

    # Cut the OUT track between the output stage and the right edge
    gds, top = read_top(path)
    cut = kdb.Region(kdb.Box(round((layout.width - 3.0) * 1000), round((a["OUT"] - 0.3) * 1000),
                             round((layout.width - 2.0) * 1000), round((a["OUT"] + 0.3) * 1000)))
    index = gds.find_layer(*tech.MET2)
    remaining = kdb.Region(top.shapes(index)) - cut
    top.shapes(index).clear()
    top.shapes(index).insert(remaining)
    opened = tmp_path / "opened.gds"
    gds.write(str(opened))
    faults = check_pins(opened, layout.pins())
    print(faults)
    assert any(fault.startswith("open: OUT is in 2 pieces") for fault in faults)


def test_wiring_check_fails_without_a_layout_or_a_pin_metal(drawn, tmp_path):
    layout, path = drawn
    with pytest.raises(WiringError, match="no such layout"):
        check_pins(tmp_path / "missing.gds", layout.pins())
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(WiringError, match="can't read the layout"):
        check_pins(garbled, layout.pins())
    with pytest.raises(WiringError, match="no .* metal at"):
        check_pins(path, [("OUT", "nowhere", tech.MET4, Box(-50, -50, -49, -49))])


def test_routes_refuse_a_pin_on_another_net():
    layout = OpampLayout(Opamp())
    with pytest.raises(ValueError, match="XM6.G is on G6, not on G7"):
        layout.drop("G7", "XM6", "G", layout.tracks_a["G7"])


def test_floorplan_refuses_cells_closer_than_their_spacing(monkeypatch):
    monkeypatch.setattr(opamp_module, "NFET_GAP", 0.5)
    with pytest.raises(ValueError, match=r"stand 0\.5\d* um apart: allowed at least 1\.0 um between a nfet and a nfet"):
        OpampLayout(Opamp())


def resized(folder, edits):
    """Write a copy of the committed sizes file with (device, key, value) edits, and return its path."""
    text = SIZES.read_text()
    for name, key, value in edits:
        table = re.search(rf'(?ms)^\[\[mos\]\]\nname = "{name}"\n.*?(?=^\[|\Z)', text)
        if not table:
            raise ValueError(f"no device {name} in {SIZES}")
        changed, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", table.group(0))
        if count != 1:
            raise ValueError(f"{name} has no single {key} in {SIZES}")
        text = text[:table.start()] + changed + text[table.end():]
    path = folder / "opamp_sizes.toml"
    path.write_text(text)
    return path


# Widen the PMOS rows by a few percent and a finger, as a re-sizing might
RESIZINGS = [
    [("M5", "fingers", 11), ("M6", "fingers", 16), ("M7", "fingers", 16), ("M5", "w", 14.3), ("MC1", "w", 14.3),
     ("MC2", "w", 14.3), ("M10", "w", 14.3)],
    [("M5", "fingers", 9), ("M8", "fingers", 5)],
    [("M9", "fingers", 3), ("M17", "fingers", 2), ("M18", "fingers", 2)],
]


@pytest.mark.parametrize("edits", RESIZINGS)
def test_layout_follows_a_resizing_with_every_pin_on_its_net(tmp_path, edits):
    layout = OpampLayout(Opamp(resized(tmp_path, edits)))
    path = tmp_path / "opamp.gds"
    path.write_bytes(layout.gds())
    faults = check_pins(path, layout.pins())
    print(f"{edits}: {layout.width:.2f} x {layout.height:.2f} um, {len(faults)} faults")
    assert faults == []


def test_riser_steps_start_at_the_preferred_x_and_stay_in_range():
    assert steps(1.0, 0.9, 1.1) == [1.0, 0.95, 1.05, 0.9, 1.1]
    assert steps(0.5, 0.9, 1.0)[:2] == [0.9, 0.95]
    assert steps(1.02, 1.0, 1.1) == [1.02, 1.0, 1.07, 1.1]


@pytest.mark.parametrize("first, second", [("G6", "G7"), ("G7", "G6")])
def test_occupancy_keeps_other_nets_a_spacing_away(first, second):
    occupied = Occupancy()
    occupied.add(tech.MET3, first, Box(0, 0, 0.4, 10))
    assert occupied.faults(tech.MET3, second, Box(0.7, 0, 1.1, 10)) == []
    assert [other for other, _, _ in occupied.faults(tech.MET3, second, Box(0.695, 0, 1.1, 10))] == [first]
    assert occupied.faults(tech.MET2, second, Box(0.695, 0, 1.1, 10)) == []


def test_occupancy_lets_a_net_touch_itself_but_not_come_near():
    occupied = Occupancy()
    occupied.add(tech.MET3, "G6", Box(0, 0, 0.4, 10))
    assert occupied.faults(tech.MET3, "G6", Box(0.4, 0, 0.8, 10)) == []
    assert len(occupied.faults(tech.MET3, "G6", Box(0.5, 0, 0.9, 10))) == 1
    assert occupied.faults(tech.MET3, "G6", Box(0.7, 0, 1.1, 10)) == []

    # Let a net enter its own keep-out, and hold every other net off it
    occupied.add(tech.MET3, "OUT", Box(20, 0, 30, 10), keepout=True)
    assert occupied.faults(tech.MET3, "OUT", Box(19.9, 5, 20.3, 15)) == []
    assert len(occupied.faults(tech.MET3, "G6", Box(19.5, 5, 19.9, 15))) == 1


def test_occupancy_takes_via_cuts_on_one_another_but_not_overlapping():
    occupied = Occupancy()
    occupied.add(tech.VIA2, "G6", Box(0, 0, 0.2, 0.2))
    assert occupied.faults(tech.VIA2, "G6", Box(0, 0, 0.2, 0.2)) == []
    assert len(occupied.faults(tech.VIA2, "G6", Box(0.05, 0, 0.25, 0.2))) == 1
    assert occupied.faults(tech.VIA2, "G7", Box(0.4, 0, 0.6, 0.2)) == []


def test_occupancy_forgets_a_removed_entry():
    occupied = Occupancy()
    entry = occupied.add(tech.MET2, "PB", Box(0, 0, 12, 0.3))
    assert len(occupied.faults(tech.MET2, "NB", Box(11, 0.4, 11.3, 2))) == 1
    occupied.remove(tech.MET2, entry)
    assert occupied.faults(tech.MET2, "NB", Box(11, 0.4, 11.3, 2)) == []


def test_drop_refuses_a_pin_whose_every_riser_is_blocked():
    layout = OpampLayout(Opamp())
    pad = layout.placed["XM11"].pin("G")[1]
    layout.occupied.add(tech.MET2, None, Box(pad.left - 10, pad.bottom - 1, pad.right + 10, pad.top + 1))
    layout.occupied.add(tech.MET3, None, Box(pad.left - 10, pad.bottom - 1, pad.right + 10, pad.top + 1))
    with pytest.raises(ValueError, match=r"XM11\.G on VB1 finds no clear riser to its track"):
        layout.drop("VB1", "XM11", "G", layout.tracks_a["VB1"])


def test_tie_refuses_a_strap_that_ends_short_of_the_pin():
    layout = OpampLayout(Opamp())
    bar = layout.placed["XM6"].pin("B", "bottom")[1]
    short = Box(layout.vss_strap.left, layout.vss_strap.bottom, bar.left - 1.0, layout.vss_strap.top)
    with pytest.raises(ValueError, match=r"XM6\.B stands beyond the ends of the VSS strap"):
        layout.tie("VSS", "XM6", "B", short, "bottom")


@pytest.mark.parametrize("first, second, gap", [
    (Box(0, 0, 1, 1), Box(3, 0, 4, 1), 2.0),
    (Box(0, 0, 1, 1), Box(0, 1.5, 1, 2), 0.5),
    (Box(0, 0, 1, 1), Box(4, 5, 5, 6), 5.0),
    (Box(0, 0, 2, 2), Box(1, 1, 3, 3), -1.0),
])
def test_box_gap_in_both_orders(first, second, gap):
    assert box_gap(first, second) == pytest.approx(gap)
    assert box_gap(second, first) == pytest.approx(gap)


def test_cc_halves_refuse_an_odd_column_count():
    assert miller_half(11.03, 11.03, 2, 2).name == "mim_w11p03_l11p03_2x1_c2"
    with pytest.raises(ValueError, match=r"columns = 3 can't be split into two equal arrays"):
        miller_half(11.03, 11.03, 2, 3)


def project_copy(folder):
    """Copy the project's tracked files, and link its interpreter, into a folder."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in listed.split():
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


@pytest.mark.parametrize("patch, verdict", PATCHES)
def test_patched_copy_builds_and_lvs_matches_its_netlist(tmp_path, patch, verdict):
    copy = project_copy(tmp_path / "copy")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # Build the patched netlist and layout with the copy's own package
    environment = dict(os.environ, PYTHONPATH=str(copy))
    built = subprocess.run([sys.executable, "-m", "gusla.cli", "build"], cwd=copy, env=environment,
                           capture_output=True, text=True)
    print(built.stdout[-400:])
    assert built.returncode == 0, built.stderr

    # Match the layout to its patched netlist
    run = subprocess.run(["signoff", "run", "signoff/opamp.toml", "--only", "lvs"], cwd=copy,
                         capture_output=True, text=True, timeout=600)
    print(run.stdout[-1500:])
    lvs = re.search(r"^(PASS|FAIL)\s+lvs\b.*$", run.stdout, re.M)
    assert lvs, run.stdout + run.stderr
    assert lvs.group(1) == verdict


def lef_rectangles(text):
    """Return the pin and obstruction rectangles of a LEF macro by layer, in database units."""
    pins, obstructions = {}, {}
    target, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            target = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            left, bottom, right, top = (round(float(value) * 1000) for value in words[1:5])
            target.setdefault(layer, kdb.Region()).insert(kdb.Box(left, bottom, right, top))
    return pins, obstructions


def test_lef_outlines_the_block_pins_its_ports_and_covers_all_its_metal(drawn):
    layout, path = drawn
    text = layout.lef()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size.group(1)), float(size.group(2))) == (layout.width, layout.height)
    pins, obstructions = lef_rectangles(text)
    assert list(pins) == list(Opamp.ports)
    assert re.search(r"PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;", text)
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;", text)

    # Compare the pins and obstructions of each metal with the block's metal, flattened
    gds, top = read_top(path)
    names = {tech.LI1: "li1", tech.MET1: "met1", tech.MET2: "met2", tech.MET3: "met3", tech.MET4: "met4"}
    for layer, name in names.items():
        metal = kdb.Region(top.begin_shapes_rec(gds.find_layer(*layer))).merged()
        covered = obstructions.get(name, kdb.Region()).dup()
        for rectangles in pins.values():
            covered += rectangles.get(name, kdb.Region())
        print(f"{name}: {metal.area() / 1e6:.1f} um2 of metal, {(metal - covered).area()} dbu2 uncovered")
        assert (metal - covered).is_empty()
        assert (covered - metal).is_empty()
