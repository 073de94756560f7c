# Ratioed current mirror

import pytest

from gusla.primitives.mirror import Mirror
from gusla.primitives.row import drain_columns, mirrored_sequence
from tests.conftest import build_refused, read_gates, read_layout


def device_of(gate):
    """Name a gate by its drain: input, output or dummy."""
    if gate["gate"] == "B":
        return "dummy"
    drains = {gate["left"], gate["right"]} - {"S"}
    assert len(drains) == 1, gate
    return drains.pop()


# Check each limit just past its edge
@pytest.mark.parametrize("fields, field, value", [
    (dict(type="nfet", w=1, l=1, ratio=(0, 1)), "ratio", r"\(0, 1\)"),
    (dict(type="nfet", w=1, l=1, ratio=(1, 0)), "ratio", r"\(1, 0\)"),
    (dict(type="nfet", w=1, l=1, ratio=(1, 9)), "ratio", r"\(1, 9\)"),
    (dict(type="nfet", w=1, l=1, ratio=(1, 2.5)), "ratio", "2.5"),
    (dict(type="nfet", w=1, l=1, ratio=(1,)), "ratio", r"\(1,\)"),
    (dict(type="nfet", w=1, l=1, ratio="1:4"), "ratio", "'1:4'"),
    (dict(type="nfet", w=1, l=1, ratio=(True, 2)), "ratio", "True"),
    (dict(type="pfet", w=1, l=1, dummies=0), "dummies", "0"),
    (dict(type="pfet", w=1, l=0.495), "l", "0.495"),
    (dict(type="nokit", w=1, l=1), "type", "'nokit'"),
])
def test_field_past_limit_is_refused(fields, field, value):
    print(f"refusing {fields}")
    with pytest.raises(ValueError, match=rf"^{field} = {value} .*allowed"):
        Mirror(**fields)


@pytest.mark.parametrize("entry", ["ratio = [0, 4]", "ratio = [1, 1.5]", "dummies = 0", "ratio = [1, 2, 3]"])
def test_refused_mirror_writes_nothing(tmp_path, capsys, entry):
    print(f"building a sweep with a mirror of {entry}")
    error = build_refused(tmp_path, capsys, '[[mos]]\ntype = "nfet"\nw = 1\nl = 1\n\n'
                          f'[[mirror]]\ntype = "nfet"\nw = 1\nl = 1\n{entry}\n')
    assert f"cases.toml:6: {entry.split()[0]} = " in error


def test_sweep_ratio_reads_as_a_pair():
    print("accepting a ratio written as a TOML array")
    assert Mirror("nfet", 1, 1, [2, 3]) == Mirror("nfet", 1, 1, (2, 3))
    assert Mirror("nfet", 1, 1, [2, 3]).name == "nfet_mirror_w1_l1_r2to3_d1"


def test_netlist_of_one_to_two():
    print("checking the netlist of a 1:2 nfet mirror")
    mirror = Mirror("nfet", 1, 2, (1, 2))
    device = "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2"
    assert mirror.ports == ("DIN", "DOUT", "S", "B")
    assert mirror.spice() == (
        "* nfet_mirror_w1_l2_r1to2_d1: written by gusla from its Mirror description\n"
        ".subckt nfet_mirror_w1_l2_r1to2_d1 DIN DOUT S B\n"
        f"XD1 S B S B {device}\n"
        f"XM1 DOUT DIN S B {device}\n"
        f"XM2 DOUT DIN S B {device}\n"
        f"XM3 DIN DIN S B {device}\n"
        f"XM4 DIN DIN S B {device}\n"
        f"XM5 DOUT DIN S B {device}\n"
        f"XM6 DOUT DIN S B {device}\n"
        f"XD2 S B S B {device}\n"
        ".ends\n")


@pytest.mark.parametrize("counts", [(1, 1), (1, 2), (1, 4), (2, 3), (3, 1), (2, 2), (3, 5), (4, 7), (8, 8)])
def test_every_ratio_fits_shared_columns(counts):
    print(f"laying out {counts[0]}:{counts[1]} on shared columns")
    sequence = mirrored_sequence("I", "O", *counts)
    assert sequence == sequence[::-1]
    assert (sequence.count("I"), sequence.count("O")) == (2 * counts[0], 2 * counts[1])
    columns = drain_columns(sequence, {"I": "DIN", "O": "DOUT"})
    assert len(columns) == len(sequence) + 1


def test_unshareable_sequence_is_refused():
    print("refusing fingers that can't share their columns")
    with pytest.raises(ValueError, match="OIO can't share"):
        drain_columns(("O", "I", "O"), {"I": "DIN", "O": "DOUT"})


@pytest.mark.parametrize("mirror, order", [
    (Mirror("nfet", 2, 1, (1, 4)), "d O O O O I I O O O O d"),
    (Mirror("pfet", 1, 1, (2, 3)), "d O O I I O O I I O O d"),
    (Mirror("nfet", 1, 3, (2, 3), 2), "d d O O I I O O I I O O d d"),
    (Mirror("nfet", 4, 2, (1, 1)), "d I O O I d"),
])
def test_placement_has_one_centroid(mirror, order):
    print(f"reading the placement of {mirror.name} back from its GDS")
    gates = read_gates(read_layout(mirror.gds()))
    letters = {"DIN": "I", "DOUT": "O", "dummy": "d"}
    assert " ".join(letters[device_of(gate)] for gate in gates) == order

    # Compare the centroids, and the areas against the ratio
    centres = {}
    for device in ("DIN", "DOUT"):
        chosen = [gate for gate in gates if device_of(gate) == device]
        centres[device] = sum(gate["x"] * gate["area"] for gate in chosen) / sum(gate["area"] for gate in chosen)
        assert all(gate["gate"] == "DIN" for gate in chosen)
        count = mirror.ratio[0] if device == "DIN" else mirror.ratio[1]
        assert sum(gate["area"] for gate in chosen) == pytest.approx(2 * count * mirror.w * mirror.l, abs=1e-6)
    assert abs(centres["DIN"] - centres["DOUT"]) <= 0.005
