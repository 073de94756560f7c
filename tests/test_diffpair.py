# Common-centroid differential pair

import pytest

from gusla.primitives.diffpair import DiffPair
from tests.conftest import build_refused, read_gates, read_layout


def centroid(gates, net):
    """Return the area-weighted x centre of the gates on one gate net."""
    chosen = [gate for gate in gates if gate["gate"] == net]
    return sum(gate["x"] * gate["area"] for gate in chosen) / sum(gate["area"] for gate in chosen)


# Check each limit just past its edge
@pytest.mark.parametrize("fields, field, value", [
    (dict(type="nfet", w=1, l=1, fingers=3), "fingers", "3"),
    (dict(type="nfet", w=1, l=1, fingers=0), "fingers", "0"),
    (dict(type="nfet", w=1, l=1, fingers=18), "fingers", "18"),
    (dict(type="nfet", w=1, l=1, fingers=2.0), "fingers", "2.0"),
    (dict(type="pfet", w=1, l=1, fingers=2, dummies=0), "dummies", "0"),
    (dict(type="pfet", w=1, l=1, fingers=2, dummies=5), "dummies", "5"),
    (dict(type="pfet", w=0.415, l=1, fingers=2), "w", "0.415"),
    (dict(type="pfet", w=1, l=0.495, fingers=2), "l", "0.495"),
    (dict(type="nokit", w=1, l=1, fingers=2), "type", "'nokit'"),
])
def test_field_past_limit_is_refused(fields, field, value):
    print(f"refusing {fields}")
    with pytest.raises(ValueError) as error:
        DiffPair(**fields)
    assert str(error.value).startswith(f"{field} = {value} ")
    assert "allowed" in str(error.value)


def test_latchup_distance_is_refused():
    print("refusing a pair too wide for the ring's latch-up reach")
    with pytest.raises(ValueError, match=r"^w = 24.9 with l = 1 puts diffusion 14.01 um .* allowed at most 14.0 um"):
        DiffPair("nfet", 24.9, 1, 16)
    assert DiffPair("nfet", 24.85, 1, 16).fingers == 16


@pytest.mark.parametrize("entry", ["fingers = 3", "dummies = 0", "fingers = 2.5"])
def test_refused_pair_writes_nothing(tmp_path, capsys, entry):
    print(f"building a sweep with a pair of {entry}")
    error = build_refused(tmp_path, capsys, '[[mos]]\ntype = "nfet"\nw = 1\nl = 1\n\n'
                          f'[[diffpair]]\ntype = "nfet"\nw = 1\nl = 1\n{entry}\n')
    assert f"cases.toml:6: {entry.split()[0]} = " in error


def test_netlist_of_two_fingers_a_side():
    print("checking the netlist of a 2-finger nfet pair")
    pair = DiffPair("nfet", 2, 1, 2)
    assert pair.name == "nfet_pair_w2_l1_f2_d1"
    assert pair.ports == ("D1", "D2", "G1", "G2", "S", "B")
    device = "sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1"
    assert pair.spice() == (
        "* nfet_pair_w2_l1_f2_d1: written by gusla from its DiffPair description\n"
        ".subckt nfet_pair_w2_l1_f2_d1 D1 D2 G1 G2 S B\n"
        f"XD1 D1 B D1 B {device}\n"
        f"XM1 D1 G1 S B {device}\n"
        f"XM2 D2 G2 S B {device}\n"
        f"XM3 D2 G2 S B {device}\n"
        f"XM4 D1 G1 S B {device}\n"
        f"XD2 D1 B D1 B {device}\n"
        ".ends\n")
    assert "m=" not in pair.spice()


@pytest.mark.parametrize("pair, order", [
    (DiffPair("nfet", 1, 1, 2), "B A B B A B"),
    (DiffPair("pfet", 7, 4, 4), "B A B B A A B B A B"),
    (DiffPair("nfet", 4, 2, 4, 2), "B B A B B A A B B A B B"),
])
def test_placement_has_one_centroid(pair, order):
    print(f"reading the placement of {pair.name} back from its GDS")
    gates = read_gates(read_layout(pair.gds()))

    # Name each gate by its gate net, dummies by the body
    names = {"G1": "A", "G2": "B", "B": "B"}
    read = " ".join("B" if gate["gate"] == "B" else names[gate["gate"]] for gate in gates)
    assert [gate["gate"] for gate in gates].count("B") == 2 * pair.dummies
    assert read == order

    # Compare the two devices' centroids and areas
    assert abs(centroid(gates, "G1") - centroid(gates, "G2")) <= 0.005
    for net in ("G1", "G2"):
        area = sum(gate["area"] for gate in gates if gate["gate"] == net)
        assert area == pytest.approx(pair.w * pair.l * pair.fingers, abs=1e-6)


def test_sides_are_wired_as_drawn():
    print("reading the drains and sources of a 4-finger pair")
    gates = read_gates(read_layout(DiffPair("pfet", 1, 1, 4).gds()))
    for gate in gates:
        sides = {gate["left"], gate["right"]}
        expected = {"G1": {"D1", "S"}, "G2": {"D2", "S"}, "B": {"D1"}}[gate["gate"]]
        assert sides == expected, gate
