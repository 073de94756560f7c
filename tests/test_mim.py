# MIM capacitor array

import os
import re
import tomllib
from pathlib import Path

import pytest

from gusla import tech
from gusla.checks.connectivity import connect_plates
from gusla.primitives.mim import CAP_GAP, MimArray
from tests.conftest import KIT_MODELS, kit_parameter, read_layout, region


def plate_nets(array):
    """Return every capm unit of an array's GDS with the nets of its two plates.

    KLayout traces the top plate from capm through the via3 on it to met4, and the bottom
    plate from met3 through the via3 off capm to met4, up to the port labels.  Each unit is
    a dict of its centre and size in um and the net names top and bottom.
    """
    layout = read_layout(array.gds())
    extractor, capm, met3 = connect_plates(layout, layout.top_cell())

    # Probe both plates at each unit's centre
    units = []
    for polygon in region(layout, tech.CAPM).each():
        box = polygon.bbox()
        nets = [extractor.probe_net(layer, box.center()) for layer in (capm, met3)]
        names = [net.expanded_name() if net else None for net in nets]
        units.append(dict(x=box.center().x * layout.dbu, y=box.center().y * layout.dbu,
                          width=box.width() * layout.dbu, height=box.height() * layout.dbu,
                          top=names[0], bottom=names[1]))
    return units


# Check each limit just past its edge
@pytest.mark.parametrize("fields, field, value", [
    (dict(w=1.995, l=10, rows=1, columns=1), "w", "1.995 makes a unit below the kit's minimum capacitor size"),
    (dict(w=10, l=1.995, rows=1, columns=1), "l", "1.995 makes a unit below the kit's minimum capacitor size"),
    (dict(w=30.005, l=10, rows=1, columns=1), "w", "30.005 is out of range"),
    (dict(w=10.002, l=10, rows=1, columns=1), "w", "10.002 is off the 0.005 um grid"),
    (dict(w="10", l=10, rows=1, columns=1), "w", "'10' is not a number"),
    (dict(w=10, l=10, rows=0, columns=1), "rows", "0 is out of range"),
    (dict(w=10, l=10, rows=9, columns=1), "rows", "9 is out of range"),
    (dict(w=10, l=10, rows=1, columns=9), "columns", "9 is out of range"),
    (dict(w=10, l=10, rows=2.0, columns=1), "rows", "2.0 is not a whole number"),
    (dict(w=10, l=10, rows=1, columns=1, ring="yes"), "ring", "'yes' is not true or false"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 0), ("B", 8)), ring=True), "capacitors",
     r".* gives A 0 units"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 4), ("B", 6)), ring=True), "capacitors",
     r".* holds 10 units, not 8"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 4), ("A", 4)), ring=True), "capacitors",
     r".* uses the name A twice"),
    (dict(w=10, l=10, rows=2, columns=2, capacitors=(("c", 4),)), "capacitors", r".* names a capacitor 'c'"),
    (dict(w=10, l=10, rows=2, columns=3, capacitors=(("A", 2), ("B", 2), ("C", 2)), ring=True), "capacitors",
     r".* is not one or two pairs"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 3), ("B", 5)), ring=True), "capacitors",
     r".* gives A 3 units, which are not whole columns"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 2), ("B", 6)), ring=True), "capacitors",
     r".* gives both capacitors an odd number of columns"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 4.0), ("B", 4)), ring=True), "capacitors",
     r".* gives A 4.0 units"),
    (dict(w=10, l=10, rows=2, columns=4, capacitors=(("A", 4), ("B", 4))), "ring",
     "False leaves the matched capacitors A and B without dummies"),
])
def test_field_past_limit_is_refused(tmp_path, fields, field, value):
    print(f"refusing {fields}")
    with pytest.raises(ValueError, match=rf"^{field} = {value}.*: allowed "):
        MimArray(**fields).write(tmp_path)
    assert not any(tmp_path.iterdir())


def test_sweep_capacitors_read_as_pairs():
    print("accepting capacitors written as a TOML array of arrays")
    entry = tomllib.loads('capacitors = [["A", 4], ["B", 4]]')
    array = MimArray(10, 10, 2, 4, entry["capacitors"], ring=True)
    assert array.capacitors == (("A", 4), ("B", 4))
    assert array == MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True)

    print("filling one capacitor C when none are named")
    assert MimArray(10, 10, 3, 3).capacitors == (("C", 9),)
    assert MimArray(10, 10, 3, 3).gds() == MimArray(10, 10, 3, 3, [["C", 9]]).gds()


@pytest.mark.parametrize("array, name, ports", [
    (MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True), "mim_w10_l10_2x4_a4_b4_ring",
     ("A_TOP", "A_BOTTOM", "B_TOP", "B_BOTTOM")),
    (MimArray(10, 10, 3, 3), "mim_w10_l10_3x3_c9", ("C_TOP", "C_BOTTOM")),
    (MimArray(2.5, 20, 1, 2, (("CC", 2),), ring=True), "mim_w2p5_l20_1x2_cc2_ring", ("CC_TOP", "CC_BOTTOM")),
])
def test_name_and_ports(array, name, ports):
    print(f"checking the name and ports of {name}")
    assert array.name == name
    assert array.ports == ports


@pytest.mark.parametrize("array, order", [
    (MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True), "ABBA"),
    (MimArray(10, 10, 2, 3, (("A", 2), ("B", 4)), ring=True), "BAB"),
    (MimArray(10, 10, 1, 8, (("A", 4), ("B", 4)), ring=True), "ABABBABA"),
    (MimArray(10, 10, 1, 7, (("A", 3), ("B", 4)), ring=True), "BABABAB"),
    (MimArray(10, 10, 1, 8, (("A", 2), ("B", 6)), ring=True), "BBABBABB"),
    (MimArray(10, 10, 1, 5, (("A", 1), ("B", 4)), ring=True), "BBABB"),
    (MimArray(10, 10, 1, 6, (("A", 2), ("B", 4)), ring=True), "BABBAB"),
])
def test_column_order_is_a_palindrome(array, order):
    print(f"ordering the columns of {array.name}")
    assert "".join(array.sequence) == order


def test_schematic_of_two_by_two():
    print("checking the subcircuit of a 2 x 2 array")
    device = "sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    assert MimArray(10, 10, 2, 2).spice() == (
        "* mim_w10_l10_2x2_c4: written by gusla from its MimArray description\n"
        ".subckt mim_w10_l10_2x2_c4 C_TOP C_BOTTOM\n"
        f"XCC_1 C_TOP C_BOTTOM {device}\n"
        f"XCC_2 C_TOP C_BOTTOM {device}\n"
        f"XCC_3 C_TOP C_BOTTOM {device}\n"
        f"XCC_4 C_TOP C_BOTTOM {device}\n"
        ".ends\n")


def test_schematic_lists_each_unit_top_plate_first():
    array = MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True)
    print(f"reading the subcircuit of {array.name}")
    lines = array.spice().splitlines()[2:-1]
    active = [line.split() for line in lines if line.startswith("XC")]
    dummies = [line.split() for line in lines if line.startswith("XD")]
    for name in ("A", "B"):
        units = [words for words in active if words[0].startswith(f"XC{name}_")]
        assert len(units) == 4
        assert all(words[1:3] == [f"{name}_TOP", f"{name}_BOTTOM"] for words in units)
    assert len(dummies) == 16
    assert all(words[1] == words[2] for words in dummies)
    assert all(words[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] for words in active + dummies)


@pytest.mark.parametrize("array", [
    MimArray(10, 10, 3, 3),
    MimArray(20, 20, 2, 2),
    MimArray(2.5, 7, 2, 3),
    MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True),
])
def test_units_have_their_size_and_pitch(array):
    print(f"reading the capm units of {array.name} back from its GDS")
    units = plate_nets(array)
    ring = 2 if array.ring else 0
    assert len(units) == (array.rows + ring) * (array.columns + ring)
    assert all((unit["width"], unit["height"]) == pytest.approx((array.w, array.l)) for unit in units)
    for axis, size, count in (("x", array.w, array.columns), ("y", array.l, array.rows)):
        places = sorted({round(unit[axis], 3) for unit in units})
        assert len(places) == count + ring
        steps = {round(upper - lower, 3) for lower, upper in zip(places, places[1:])}
        assert steps <= {round(size + CAP_GAP, 3)}


@pytest.mark.parametrize("array", [
    MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True),
    MimArray(10, 10, 2, 3, (("A", 2), ("B", 4)), ring=True),
    MimArray(2, 2, 2, 8, (("A", 8), ("B", 8)), ring=True),
    MimArray(10, 10, 1, 2, ring=True),
    MimArray(10, 10, 3, 3),
])
def test_ring_and_centroid(array):
    print(f"tracing the plates of {array.name}")
    units = plate_nets(array)
    xs = sorted({unit["x"] for unit in units})
    ys = sorted({unit["y"] for unit in units})
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)

    # Require dummies all round the ring and active units inside
    for unit in units:
        outer = array.ring and (unit["x"] in (xs[0], xs[-1]) or unit["y"] in (ys[0], ys[-1]))
        if outer:
            assert unit["top"] == unit["bottom"], f"outer unit at ({unit['x']}, {unit['y']}) is not a dummy"
            assert unit["top"] in array.ports
        else:
            assert unit["top"] != unit["bottom"], f"inner unit at ({unit['x']}, {unit['y']}) is a dummy"

    # Compare each capacitor's units and centroid with its description
    print(f"finding the centroid of each capacitor of {array.name}")
    for name, count in array.capacitors:
        chosen = [unit for unit in units if (unit["top"], unit["bottom"]) == (f"{name}_TOP", f"{name}_BOTTOM")]
        assert len(chosen) == count
        x = sum(unit["x"] for unit in chosen) / count
        y = sum(unit["y"] for unit in chosen) / count
        assert (x, y) == pytest.approx(centre, abs=0.005)


def test_lef_pins_sit_on_their_bus_metal():
    array = MimArray(10, 10, 2, 4, (("A", 4), ("B", 4)), ring=True)
    print(f"reading the LEF pins of {array.name}")
    text = array.lef()
    for port in array.ports:
        pin = re.search(rf"PIN {port}\n.*?END {port}", text, re.S).group(0)
        layers = set(re.findall(r"LAYER (\w+) ;", pin))
        assert layers == ({"met4"} if port.endswith("_TOP") else {"met3"})


def test_unit_capacitance_by_hand():
    print("reading the kit's MIM model and its nominal parameters")
    model = (Path(os.environ.get("PDK_ROOT", "")) / KIT_MODELS / "models_capacitors.spice").read_text()
    body = model[model.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):]
    body = body[:body.index(".ends")]
    assert "wc = {w+sw_cap_mim_dw*1e6}" in body and "lc = {l+sw_cap_mim_dw*1e6}" in body
    assert "carea = {sw_cap_mim_ca*wc*lc*" in body
    area = kit_parameter("parameters_cap_nom.spice", "sw_cap_mim_ca")
    edge = kit_parameter("parameters_cap_nom.spice", "sw_cap_mim_dw") * 1e6

    # Work out one 10 x 10 um unit
    femtofarads = area * (10 + edge) * (10 + edge) * 1e15
    print(f"a 10 x 10 um unit is {area * 1e15:g} fF/um2 x {10 + edge:g} um x {10 + edge:g} um = "
          f"{femtofarads:.3f} fF by hand")
    assert femtofarads == pytest.approx(206.045, abs=0.001)
