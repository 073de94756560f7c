# Poly resistor array

import re

import klayout.db as kdb
import pytest

from gusla import tech
from gusla.primitive import Box
from gusla.primitives.resistor import BOTTOM, TOP, ResistorArray, plan_chains, strip_sequence
from tests.conftest import read_layout, region

# Name a net's resistor from its label: a port NAME1 or NAME2, or an inner net NAME_k
OWNER = re.compile(r"([A-Z]+)(?:_\d+|[12])")


def read_strips(layout):
    """Return every strip of the top cell, left to right, with the nets of its two heads.

    A strip is poly under the resistor marker.  KLayout traces the poly outside the
    marker, the contacts, li1, mcon and met1 up to the metal labels, so the heads' nets
    are read back from the layout alone.  Each strip is a dict of its x centre and body
    Box in um and the net names of its bottom and top heads.
    """
    top = layout.top_cell()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    shapes = {layer: extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")
              for layer in (tech.POLY, tech.POLY_RESISTOR, tech.TAP, tech.LICON, tech.LI1, tech.MCON, tech.MET1)}
    labels = extractor.make_text_layer(layout.layer(*tech.MET1_LABEL), "met1_label")

    # Cut each strip at its marker into two heads
    heads = shapes[tech.POLY] - shapes[tech.POLY_RESISTOR]
    extractor.register(heads, "heads")
    stack = (shapes[tech.LICON], shapes[tech.LI1], shapes[tech.MCON], shapes[tech.MET1])
    for layer in (heads, shapes[tech.TAP]) + stack:
        extractor.connect(layer)
    for lower in (heads, shapes[tech.TAP]):
        extractor.connect(lower, shapes[tech.LICON])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(shapes[tech.MET1], labels)
    extractor.extract_netlist()

    # Probe both heads of every strip just beyond its marker
    strips = []
    dbu = layout.dbu
    bodies = region(layout, tech.POLY) & region(layout, tech.POLY_RESISTOR)
    for polygon in sorted(bodies.each(), key=lambda shape: shape.bbox().left):
        box = polygon.bbox()
        x = box.center().x
        nets = {}
        for end, y in ((BOTTOM, box.bottom - 10), (TOP, box.top + 10)):
            net = extractor.probe_net(heads, kdb.Point(x, y))
            nets[end] = net.expanded_name() if net else None
        body = Box(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        strips.append(dict(nets, x=x * dbu, body=body))
    return strips


def owner(strip):
    """Name the resistor of a strip from its head nets, or dummy for a strip on the ring."""
    if strip[BOTTOM] == strip[TOP] == "B":
        return "dummy"
    found = [OWNER.fullmatch(strip[end] or "") for end in (BOTTOM, TOP)]
    assert all(found), strip
    names = {match.group(1) for match in found}
    assert len(names) == 1, strip
    return names.pop()


# Check each limit just past its edge
@pytest.mark.parametrize("fields, field, value", [
    (dict(w=1.0, l=10, resistors=(("R", 2),)), "w", "1.0"),
    (dict(w=0.7, l=10, resistors=(("R", 2),)), "w", "0.7"),
    (dict(w="1.41", l=10, resistors=(("R", 2),)), "w", "'1.41'"),
    (dict(w=1.41, l=0.5, resistors=(("R", 2),)), "l", "0.5"),
    (dict(w=1.41, l=100.005, resistors=(("R", 2),)), "l", "100.005"),
    (dict(w=1.41, l=10.001, resistors=(("R", 2),)), "l", "10.001"),
    (dict(w=1.41, l="10", resistors=(("R", 2),)), "l", "'10'"),
    (dict(w=1.41, l=10, resistors=(("R", 0),)), "resistors", r"\(\('R', 0\),\)"),
    (dict(w=1.41, l=10, resistors=(("R", 2.5),)), "resistors", r"\(\('R', 2.5\),\)"),
    (dict(w=1.41, l=10, resistors=(("A", 2), ("A", 4))), "resistors", r"\(\('A', 2\), \('A', 4\)\)"),
    (dict(w=1.41, l=10, resistors=(("a", 2),)), "resistors", r"\(\('a', 2\),\)"),
    (dict(w=1.41, l=10, resistors=(("", 2),)), "resistors", r"\(\('', 2\),\)"),
    (dict(w=1.41, l=10, resistors=(("A", 2), ("B", 2), ("C", 2))), "resistors", r"\(\('A', 2\), .*"),
    (dict(w=1.41, l=10, resistors=(("A", 3), ("B", 5))), "resistors", r"\(\('A', 3\), \('B', 5\)\) has two odd"),
    (dict(w=1.41, l=10, resistors=(("A", 32), ("B", 34))), "resistors", r"\(\('A', 32\), \('B', 34\)\) holds 66"),
    (dict(w=1.41, l=10, resistors=()), "resistors", r"\(\)"),
    (dict(w=1.41, l=10, resistors="R2"), "resistors", "'R2'"),
    (dict(w=1.41, l=10, resistors=(("R", 2),), dummies=0), "dummies", "0"),
    (dict(w=1.41, l=10, resistors=(("R", 2),), dummies=5), "dummies", "5"),
])
def test_field_past_limit_is_refused(tmp_path, fields, field, value):
    print(f"refusing {fields}")
    with pytest.raises(ValueError, match=rf"^{field} = {value} .*allowed"):
        ResistorArray(**fields).write(tmp_path)
    assert not any(tmp_path.iterdir())


def test_name_and_ports():
    print("naming the op-amp's shared array, written as TOML lists")
    array = ResistorArray(1.41, 10, [["RZ", 4], ["RB", 20]])
    assert array == ResistorArray(1.41, 10, (("RZ", 4), ("RB", 20)))
    assert array.resistors == (("RZ", 4), ("RB", 20))
    assert array.name == "res_w1p41_l10_rz4_rb20_d1"
    assert array.ports == ("RZ1", "RZ2", "RB1", "RB2", "B")
    print("naming a one-resistor array")
    array = ResistorArray(0.35, 0.51, (("R", 6),), dummies=2)
    assert array.name == "res_w0p35_l0p51_r6_d2"
    assert array.ports == ("R1", "R2", "B")


def test_netlist_of_two_and_three():
    print("checking the netlist of a 2 + 3 array")
    array = ResistorArray(0.69, 5, (("A", 2), ("B", 3)))
    device = "sky130_fd_pr__res_high_po w=0.69 l=5"
    assert array.spice() == (
        "* res_w0p69_l5_a2_b3_d1: written by gusla from its ResistorArray description\n"
        ".subckt res_w0p69_l5_a2_b3_d1 A1 A2 B1 B2 B\n"
        f"XRA_1 A1 A_1 B {device}\n"
        f"XRA_2 A_1 A2 B {device}\n"
        f"XRB_1 B1 B_1 B {device}\n"
        f"XRB_2 B_1 B_2 B {device}\n"
        f"XRB_3 B_2 B2 B {device}\n"
        f"XD1 B B B {device}\n"
        f"XD2 B B B {device}\n"
        ".ends\n")


@pytest.mark.parametrize("resistors", [(("R", 1),), (("R", 24),), (("RZ", 4), ("RB", 20)), (("A", 8), ("B", 16))])
def test_netlist_chains_every_unit(resistors):
    print(f"following the chains of {resistors}")
    array = ResistorArray(1.41, 10, resistors)
    lines = array.devices()
    for name, units in resistors:
        chain = [nets for instance, nets, _, _ in lines if instance.startswith(f"XR{name}_")]
        assert len(chain) == units
        assert chain[0][0] == f"{name}1" and chain[-1][1] == f"{name}2"
        for index in range(1, units):
            assert chain[index - 1][1] == chain[index][0] == f"{name}_{index}"
        assert all(nets[2] == "B" for nets in chain)
    dummies = [nets for instance, nets, _, _ in lines if instance.startswith("XD")]
    assert dummies == [("B", "B", "B")] * 2


@pytest.mark.parametrize("counts", [(2, 4), (4, 8), (4, 20), (8, 16), (2, 18), (1, 4), (6, 6), (3, 2), (2, 2),
                                    (2, 1), (10, 14), (2, 62)])
def test_every_count_fits_one_metal(counts):
    print(f"laying out {counts[0]} + {counts[1]} units")
    resistors = (("A", counts[0]), ("B", counts[1]))
    sequence = strip_sequence(resistors)
    assert sequence == sequence[::-1]
    assert (sequence.count("A"), sequence.count("B")) == counts

    # Require every head to carry exactly one join or port
    joins, ports = plan_chains(sequence, ("A", "B"))
    heads = [(join.left, join.end) for join in joins] + [(join.right, join.end) for join in joins]
    heads += [(strip, end) for _, strip, end in ports]
    assert sorted(heads) == sorted((strip, end) for strip in range(len(sequence)) for end in (BOTTOM, TOP))
    for join in joins:
        if join.jump:
            assert join.end == (BOTTOM if join.net.startswith("A") else TOP)


def test_crossing_sequence_is_refused():
    print("refusing strips whose jumps would cross")
    with pytest.raises(ValueError, match="A B A A A B A can't be joined on one metal"):
        plan_chains(("A", "B", "A", "A", "A", "B", "A"), ("A", "B"))


@pytest.mark.parametrize("array, order", [
    (ResistorArray(0.69, 10, (("A", 2), ("B", 4))), "d B B A A B B d"),
    (ResistorArray(0.69, 2, (("A", 1), ("B", 4))), "d B B A B B d"),
    (ResistorArray(1.41, 10, (("RZ", 4), ("RB", 20))),
     "d RB RB RB RB RB RB RZ RZ RB RB RB RB RB RB RB RB RZ RZ RB RB RB RB RB RB d"),
    (ResistorArray(0.35, 3, (("A", 8), ("B", 16)), dummies=2),
     "d d B B A A B B B B A A B B B B A A B B B B A A B B d d"),
])
def test_interleaving_has_one_centroid(array, order):
    print(f"reading the strips of {array.name} back from its GDS")
    strips = read_strips(read_layout(array.gds()))
    letters = [owner(strip) for strip in strips]
    assert " ".join("d" if letter == "dummy" else letter for letter in letters) == order

    # Compare the centroids, and count each resistor's units
    centres = {}
    for name, units in array.resistors:
        chosen = [strip["x"] for strip, letter in zip(strips, letters) if letter == name]
        assert len(chosen) == units
        centres[name] = sum(chosen) / len(chosen)
    print(f"centroids {centres}")
    assert max(centres.values()) - min(centres.values()) <= 0.001

    # Require the end strips on both sides on the ring
    for strip in strips[:array.dummies] + strips[-array.dummies:]:
        assert strip[BOTTOM] == strip[TOP] == "B"


def test_known_array_by_hand():
    print("measuring the strips of a 2-unit array of w 1.41 um and l 10 um")
    array = ResistorArray(1.41, 10, (("R", 2),))
    layout = read_layout(array.gds())
    strips = read_strips(layout)

    # Expect two units and a dummy at each end, on a pitch of w plus the 0.48 um poly resistor spacing
    assert len(strips) == 4
    lefts = [strip["body"].left for strip in strips]
    assert [round(right - left, 3) for left, right in zip(lefts, lefts[1:])] == [1.89] * 3

    # Expect the marker to run l from contact to contact, across the whole strip width
    for strip in strips:
        assert round(strip["body"].height, 3) == 10.0
        assert round(strip["body"].width, 3) == 1.41
    marker = region(layout, tech.POLY_RESISTOR)
    slots = region(layout, tech.LICON) & region(layout, tech.POLY)
    assert marker.count() == 4
    assert all(round(box.height() * layout.dbu, 3) == 10.0 for box in (polygon.bbox() for polygon in marker.each()))
    assert (slots & marker).is_empty()
    assert slots.interacting(marker.sized(1)).count() == slots.count()

    # Expect two slotted contacts in each head, and the chain R1, R_1, R2
    assert slots.count() == 4 * 2 * 2
    assert [(strip[BOTTOM], strip[TOP]) for strip in strips] == [("B", "B"), ("R_1", "R1"), ("R_1", "R2"),
                                                                 ("B", "B")]


@pytest.mark.parametrize("w, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_heads_hold_the_kit_count_of_slots(w, slots):
    print(f"counting the slotted contacts in each head of a w {w} um array")
    layout = read_layout(ResistorArray(w, 2, (("R", 1),)).gds())
    contacts = region(layout, tech.LICON) & region(layout, tech.POLY)
    assert contacts.count() == 3 * 2 * slots
    for polygon in contacts.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (190, 2000)
