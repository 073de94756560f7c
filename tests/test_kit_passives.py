# Kit passives at the specification's corners

import re
import shutil
import tomllib

import pytest

from gusla.sizing.kit import (KitError, corner_passives, kit_folder, mim_capacitance, mim_factor, read_parameter,
                              resistor_factor, resistor_value)
from tests.conftest import ROOT, run_ngspice

LIMITS = [ROOT / "signoff" / "opamp.limits.toml", ROOT / "signoff" / "opamp_crossings.limits.toml"]

# Name the kit files that the passives read
KIT_FILES = ("parameters_fet_tt.spice", "parameters_fet_ss.spice", "parameters_res_nom.spice",
             "parameters_res_high.spice", "parameters_cap_nom.spice", "parameters_cap_high.spice",
             "models_global.spice", "models_resistors.spice", "models_capacitors.spice")


# Match the printed figures
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


@pytest.fixture
def kit_copy(tmp_path):
    """Copy the kit files that the passives read into a folder of their own."""
    source = kit_folder()
    folder = tmp_path / "continuous"
    folder.mkdir()
    for name in KIT_FILES:
        shutil.copy(source / name, folder / name)
    return folder


def edit(path, old, new):
    """Replace one passage of a copied kit file, which must hold it once."""
    text = path.read_text()
    assert text.count(old) == 1, f"{path} holds {old!r} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def test_mim_corner_factors_of_a_10um_unit():
    print("reading the 10 x 10 um MIM unit at cap high and low, relative to nominal")
    high = mim_factor(10, 10, "high")
    low = mim_factor(10, 10, "low")
    print(f"  high {high:.4f}, low {low:.4f}")
    assert 1.13 < high < 1.14
    assert 0.87 < low < 0.88


def test_mim_unit_against_hand_sum():
    # Add the edge term to each side and multiply by the area term
    area = 2e-15           # sw_cap_mim_ca of parameters_cap_nom, F/um2
    edge = 1.5e-07 * 1e6   # sw_cap_mim_dw of parameters_cap_nom, m in um
    expected = area * (10 + edge) * (10 + edge)
    found = mim_capacitance(10, 10, "nom")
    print(f"comparing the 10 x 10 um MIM unit with a hand sum: {found * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
    assert expected == pytest.approx(206.045e-15, rel=1e-6)
    assert found == pytest.approx(expected, rel=1e-3)


def test_resistor_against_hand_sum():
    # Take the numbers of the corner files
    sheet = 325.0          # sw_sky130_fd_pr__res_high_po_rs of parameters_res_nom, Ohm/sq
    head_scale = 1.0       # sw_poly_head_res of parameters_res_nom
    poly_cd = 0.0          # sw_polycd of parameters_fet_tt, m

    # Take the numbers of models_resistors
    head_sheet = 345.8312  # rhead_ps of sky130_fd_pr__res_high_po
    head_widening = 0.1558  # added to weff for the head's width, its length being 1
    body_lengthening = 0.247
    first = 0.514e-3       # tc1sky130_fd_pr__res_generic_pobody
    second = 0.122e-5      # tc2sky130_fd_pr__res_generic_pobody
    nominal = 30           # tnom of rbody_model

    # Sum the head and the body at 27 C; a strip of w 1.41 um has no current-crowding term
    width = 1.41 + (-0.001 + poly_cd * 2e6) + 2 * poly_cd
    head = head_sheet * head_scale / (width + head_widening)
    rise = 27 - nominal
    body = sheet * (10 + body_lengthening) / width * (1 + first * rise + second * rise * rise)
    expected = head + body
    found = resistor_value(1.41, 10, "nom", "tt", 27)
    print(f"comparing a res_high_po of w 1.41 um and l 10 um at tt, 27 C with a hand sum: "
          f"{found:.2f} Ohm against {expected:.2f} Ohm")
    assert expected == pytest.approx(2581, rel=1e-3)
    assert found == pytest.approx(expected, rel=1e-3)


def test_ss_hot_corner_against_ngspice(tmp_path):
    folder = kit_folder()
    resistance = resistor_value(1.41, 10, "high", "ss", 125)
    capacitance = mim_capacitance(10, 10, "high")
    print(f"running one ngspice deck at ss, 125 C, res high, cap high; the module gives "
          f"{resistance:.2f} Ohm and {capacitance * 1e15:.3f} fF")

    # Write the header as signoff writes it for a corner, with the models the passives need
    lines = ["* res_high_po and cap_mim_m3_1 at ss, 125 C, res high, cap high",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "models_global",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {folder / name}.spice")
    lines += [".temp 125",

              # Force 10 uA through the resistor and drive the capacitor with 1 V of AC
              "Xresistor top 0 0 sky130_fd_pr__res_high_po w=1.41 l=10",
              "Iforce 0 top 10e-6",
              "Xcapacitor plate 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
              "Vdrive plate 0 dc 0 ac 1",
              ".control",
              "set num_threads=1",
              "op",
              "let resistance = v(top) / 10e-6",
              "print resistance",
              "ac lin 1 1e6 1e6",
              "let capacitance = abs(imag(i(vdrive))) / (2 * pi * 1e6)",
              "print capacitance",
              ".endc",
              ".end"]
    log, clean = run_ngspice(tmp_path, "\n".join(lines) + "\n")
    assert clean, f"ngspice failed, see {tmp_path / 'run.log'}"
    figures = dict(FIGURE.findall(log))
    assert set(figures) == {"resistance", "capacitance"}, log

    # Compare the module with ngspice
    simulated_resistance = float(figures["resistance"])
    simulated_capacitance = float(figures["capacitance"])
    print(f"  ngspice gives {simulated_resistance:.2f} Ohm and {simulated_capacitance * 1e15:.3f} fF")
    assert resistance == pytest.approx(simulated_resistance, rel=5e-3)
    assert capacitance == pytest.approx(simulated_capacitance, rel=5e-3)


@pytest.mark.parametrize("limits", LIMITS, ids=lambda path: path.name)
def test_every_corner_of_the_limits_files(limits):
    print(f"reading the passives at every corner of {limits.name}")
    corners = tomllib.loads(limits.read_text())["corner"]
    assert corners
    for corner in corners:
        passives = corner_passives(corner, resistor=(1.41, 10), capacitor=(10, 10))
        print(f"  {corner['name']}: resistor {passives.resistor:.4f}, MIM {passives.capacitor:.4f}")

        # Check each factor against the functions of one passive
        cap = corner.get("cap", "nom")
        res = corner.get("res", "nom")
        assert passives.capacitor == mim_factor(10, 10, cap)
        assert passives.resistor == resistor_factor(1.41, 10, res, corner["process"], corner["temp"])
        assert 0.8 < passives.resistor < 1.25
        if cap == "nom":
            assert passives.capacitor == 1
    assert corner_passives({"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}, (1.41, 10), (10, 10)).resistor == 1


def test_missing_pdk_root(monkeypatch):
    print("reading a passive with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match=r"PDK_ROOT is not set, so \$PDK_ROOT/sky130A/libs.tech/combined/continuous"):
        mim_capacitance(10, 10)


def test_missing_kit_folder(tmp_path):
    print("reading a passive from a folder that is not there")
    with pytest.raises(KitError, match=re.escape(f"{tmp_path / 'absent'}: the folder")):
        mim_capacitance(10, 10, folder=tmp_path / "absent")


def test_missing_kit_file(kit_copy):
    print("reading the MIM unit from a kit copy without models_global.spice")
    (kit_copy / "models_global.spice").unlink()
    with pytest.raises(KitError, match=re.escape(f"{kit_copy / 'models_global.spice'}: the kit file is missing")):
        mim_capacitance(10, 10, folder=kit_copy)


def test_garbled_parameter(kit_copy):
    print("reading the resistor from a kit copy whose sheet resistance has lost its corner term")
    path = kit_copy / "parameters_res_nom.spice"
    edit(path, "{325.0+corner_factor*0.0}", "{325.0+corner_factor*}")
    message = re.escape(str(path)) + r":\d+: \.param sw_sky130_fd_pr__res_high_po_rs = '\{325\.0\+corner_factor\*\}"
    with pytest.raises(KitError, match=message):
        read_parameter(path, "sw_sky130_fd_pr__res_high_po_rs")
    with pytest.raises(KitError, match=message):
        resistor_value(1.41, 10, folder=kit_copy)


def test_missing_parameter(kit_copy):
    print("reading the resistor from a kit copy without sw_poly_head_res")
    path = kit_copy / "parameters_res_nom.spice"
    edit(path, ".param sw_poly_head_res = {1.0+corner_factor*0.0} "
               "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n", "")
    with pytest.raises(KitError, match=re.escape(f"{path}: no .param sw_poly_head_res")):
        read_parameter(path, "sw_poly_head_res")
    with pytest.raises(KitError, match=r"sw_poly_head_res of sky130_fd_pr__res_high_po must be defined in one of "
                                       r".*parameters_res_nom.spice.*, and is in none"):
        resistor_value(1.41, 10, folder=kit_copy)


def test_parameter_written_twice(kit_copy):
    print("reading the MIM unit from a kit copy that gives sw_cap_mim_ca twice")
    path = kit_copy / "parameters_cap_nom.spice"
    path.write_text(path.read_text() + ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    with pytest.raises(KitError, match=re.escape(f"{path}: .param sw_cap_mim_ca appears 2 times")):
        mim_capacitance(10, 10, folder=kit_copy)


def test_unparsed_subcircuit_expression(kit_copy):
    print("reading the resistor from a kit copy whose body length carries a unit suffix")
    path = kit_copy / "models_resistors.spice"
    edit(path, "leff = {l+0.247}", "leff = {l+0.247u}")
    with pytest.raises(KitError, match=re.escape(str(path)) + r":\d+: can't parse the expression '\{l\+0\.247u\}'"):
        resistor_value(1.41, 10, folder=kit_copy)


def test_changed_resistor_subcircuit(kit_copy):
    print("reading the resistor from a kit copy with a third resistor in its subcircuit")
    path = kit_copy / "models_resistors.spice"
    edit(path, "rbody rb r1 rbody_model", "rextra r1 b rbody_model w = 1 l = 1\nrbody rb r1 rbody_model")
    with pytest.raises(KitError, match=re.escape(f"{path}: sky130_fd_pr__res_high_po holds the resistors "
                                                 "rbody, rextra, rhead, not rhead and rbody")):
        resistor_value(1.41, 10, folder=kit_copy)


@pytest.mark.parametrize("call, message", [
    (lambda: resistor_value(1.41, 10, res="typical"),
     "res = 'typical' is not a corner of the kit: allowed nom, high, low"),
    (lambda: mim_capacitance(10, 10, cap="max"), "cap = 'max' is not a corner of the kit: allowed nom, high, low"),
    (lambda: resistor_value(1.41, 10, process="nokit"),
     "process = 'nokit' is not a corner of the kit: allowed tt, ss, ff, sf, fs"),
    (lambda: mim_capacitance(0, 10), "w = 0 is out of range: allowed a size in um above 0"),
    (lambda: resistor_value(1.41, 10, temp="hot"), "temp = 'hot' is not a number: allowed a temperature in C"),
    (lambda: corner_passives({"name": "tt", "process": "tt", "temp": 27, "rez": "high"}, (1.41, 10), (10, 10)),
     "corner tt: unknown keys rez: allowed name, process, vdd, temp, res, cap"),
    (lambda: corner_passives({"name": "tt", "process": "tt"}, (1.41, 10), (10, 10)), "corner tt: no temp"),
], ids=["res", "cap", "process", "size", "temp", "corner key", "corner temp"])
def test_refused_input(call, message):
    print(f"expecting the refusal '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)) as refusal:
        call()
    assert not isinstance(refusal.value, KitError)
