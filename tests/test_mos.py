# MOS finger device

import pytest

from gusla import tech
from gusla.cli import main
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mirror import Mirror
from gusla.primitives.mos import Mos
from tests.conftest import read_layout, region


# Check each limit just past its edge
@pytest.mark.parametrize("fields, field, value", [
    (dict(type="nfet", w=0.415, l=0.5, fingers=1), "w", "0.415"),
    (dict(type="pfet", w=0.42, l=0.495, fingers=1), "l", "0.495"),
    (dict(type="nfet", w=0.42, l=0.5, fingers=0), "fingers", "0"),
    (dict(type="nokit", w=0.42, l=0.5, fingers=1), "type", "'nokit'"),
    (dict(type="nfet", w=0.42, l=0.5, fingers=65), "fingers", "65"),
    (dict(type="nfet", w=0.4225, l=0.5, fingers=1), "w", "0.4225"),
    (dict(type="nfet", w=0.42, l=20.205, fingers=1), "l", "20.205"),
    (dict(type="pfet", w=0.42, l=20.205, fingers=1), "l", "20.205"),
    (dict(type="nfet", w=0.42, l=0.5, fingers=2.0), "fingers", "2.0"),
])
def test_size_past_limit_is_refused(fields, field, value):
    print(f"refusing {fields}")
    with pytest.raises(ValueError) as error:
        Mos(**fields)
    message = str(error.value)
    assert message.startswith(f"{field} = {value} ")
    assert "allowed" in message


def test_smallest_legal_size_is_accepted():
    print("accepting the smallest legal size")
    assert Mos("nfet", 0.42, 0.5, 1).name == "nfet_w0p42_l0p5_f1"
    assert Mos("pfet", 0.42, 0.5, 64).fingers == 64


@pytest.mark.parametrize("type", ["nfet", "pfet"])
def test_longest_modelled_length_is_accepted_and_built(tmp_path, type):
    print(f"building a {type} at the models' last length, {tech.MOS_MAX_L} um")
    mos = Mos(type, 0.42, 20.2, 1)
    mos.write(tmp_path)
    layout = read_layout(mos.gds())
    gate = region(layout, tech.POLY) & region(layout, tech.DIFF)
    assert gate.area() * layout.dbu ** 2 == pytest.approx(0.42 * 20.2, abs=1e-6)
    assert "l=20.2\n" in mos.spice()
    assert (tmp_path / "gds" / f"{mos.name}.gds").exists()


@pytest.mark.parametrize("part", [DiffPair, Mirror])
@pytest.mark.parametrize("type", ["nfet", "pfet"])
def test_rows_past_the_models_last_length_are_refused(part, type):
    print(f"refusing a {part.__name__} {type} of l 20.205 um")
    with pytest.raises(ValueError, match=r"^l = 20.205 .*allowed 0.5 to 20.2 um"):
        part(type, 0.42, 20.205)
    assert part(type, 0.42, 20.2).l == 20.2


def test_latchup_distance_is_refused():
    print("refusing a device too wide for the ring's latch-up reach")
    with pytest.raises(ValueError, match=r"^w = 27.5 .* 14.12 um from the ring: allowed at most 14.0 um"):
        Mos("nfet", 27.5, 10, 4)
    assert Mos("nfet", 27.25, 10, 4).name == "nfet_w27p25_l10_f4"
    assert Mos("pfet", 100, 0.5, 2).name == "pfet_w100_l0p5_f2"


def test_refused_size_writes_nothing(tmp_path, capsys):
    print("building a sweep with one refused size")
    cases = tmp_path / "cases.toml"
    cases.write_text('[[mos]]\ntype = "nfet"\nw = 1\nl = 1\nfingers = 2\n\n'
                     '[[mos]]\ntype = "nfet"\nw = 0.415\nl = 0.5\nfingers = 1\n')
    build = tmp_path / "build"
    config = tmp_path / "signoff" / "primitives.toml"
    status = main(["build", "--cases", str(cases), "--build", str(build), "--config", str(config)])
    assert status != 0
    assert f"{cases}:7: w = 0.415" in capsys.readouterr().err
    assert not build.exists()
    assert not config.exists()


def test_equal_descriptions_give_equal_cells():
    print("drawing two equal descriptions")
    first, second = Mos("pfet", 1, 1, 2), Mos("pfet", 1.0, 1.0, 2)
    assert first == second
    assert first.name == second.name
    assert first.gds() == second.gds()
    assert first.lef() == second.lef()


@pytest.mark.parametrize("other", [Mos("pfet", 1.005, 1, 2), Mos("pfet", 1, 1.005, 2),
                                   Mos("pfet", 1, 1, 3), Mos("nfet", 1, 1, 2)])
def test_different_sizes_give_different_names(other):
    print(f"comparing {other.name}")
    assert other.name != Mos("pfet", 1, 1, 2).name


def test_spice_against_hand_count():
    print("checking the netlist of a 3-finger nfet")
    mos = Mos("nfet", 2, 1, 3)
    assert mos.ports == ("D", "G", "S", "B")
    assert mos.spice() == (
        "* nfet_w2_l1_f3: written by gusla from its Mos description\n"
        ".subckt nfet_w2_l1_f3 D G S B\n"
        "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n"
        "XM2 S G D B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n"
        "XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n"
        ".ends\n")

    # Add up the widths of the device lines
    widths = [float(line.split("w=")[1].split()[0]) for line in mos.spice().splitlines() if line.startswith("XM")]
    assert sum(widths) == pytest.approx(6.0)
    assert mos.total_width == pytest.approx(6.0)
    assert "m=" not in mos.spice()


@pytest.mark.parametrize("mos", [Mos("nfet", 2, 1, 3), Mos("pfet", 0.42, 0.5, 8), Mos("nfet", 5, 3, 2)])
def test_drawn_gate_area(mos):
    print(f"measuring the gate area of {mos.name}")
    layout = read_layout(mos.gds())
    gates = region(layout, tech.POLY) & region(layout, tech.DIFF)
    area = gates.area() * layout.dbu ** 2
    assert area == pytest.approx(mos.w * mos.l * mos.fingers, abs=1e-6)
    assert gates.count() == mos.fingers


def test_ports_are_labelled_on_met1():
    print("reading the port labels of a 2-finger pfet")
    mos = Mos("pfet", 1, 1, 2)
    layout = read_layout(mos.gds())
    top = layout.top_cell()
    labels = {shape.text.string for shape in top.shapes(layout.layer(*tech.MET1_LABEL)).each() if shape.is_text()}
    assert labels == set(mos.ports)
    for port in mos.ports:
        assert f"  PIN {port}\n" in mos.lef()
