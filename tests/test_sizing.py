# Op-amp sizing

import math
import os
import re
import tomllib

import pytest

from gusla.sizing import opamp
from gusla.sizing.opamp import Corner, SizingError
from tests.conftest import ROOT, run_ngspice

LIMITS = {"dc_gain": (75, None), "gbw": (5, None), "gbw_ceiling": (None, 15), "phase_margin": (60, None),
          "slew_rise": (5, None), "slew_fall": (5, None), "supply_current": (None, 80)}


def fake_prediction(name, **figures):
    """Return a prediction whose figures are all typical but those given."""
    typical = dict(core_current=1.5e-6, tail=12e-6, input_gm=47e-6, mirror_gm=20e-6, feed_gm=10e-6, sink_gm=12e-6,
                   first_gain=200.0, tail_capacitance=100e-15, output_current=14e-6, output_gm=400e-6,
                   miller=1e-12, nulling=15e3, bias=90e3, gbw=7.5e6, gbw_bench=7.5e6, slew=8e6,
                   supply_current=35e-6, phase_margin=70.0, unity_frequency=7e6, gain_db=85.0,
                   second_pole=12e6, zero=12e6, resistor_pole=80e6, mirror_pole=100e6, pair_zero=90e6,
                   gate7_pole=60e6, tail_headroom=0.4,
                   tail_vdsat=0.2, output_vdsat=(0.1, 0.1), startup_current=0.3e-6)
    typical.update(figures)
    return opamp.Prediction(corner=Corner(name, "tt", 3.3, 27), **typical)


def test_weakest_and_strongest_in_both_orders():
    for values in ({"ss_cold": 0.59, "ff_hot": 1.83, "tt": 1.0}, {"tt": 1.0, "ff_hot": 1.83, "ss_cold": 0.59}):
        print(f"choosing from {list(values)}")
        assert opamp.weakest(values) == "ss_cold"
        assert opamp.strongest(values) == "ff_hot"
    with pytest.raises(SizingError, match="no corners"):
        opamp.weakest({})


def test_binding_corners_in_both_orders():
    weak = fake_prediction("ss_cold", core_current=0.9e-6, slew=5.9e6, gbw=5.6e6, phase_margin=66.0)
    strong = fake_prediction("ff_hot", core_current=2.7e-6, supply_current=64e-6, gbw=10.4e6, gain_db=78.0)
    typical = fake_prediction("tt")
    for order in ([weak, typical, strong], [strong, typical, weak]):
        print(f"binding corners of {[prediction.corner.name for prediction in order]}")
        binding = opamp.binding_corners(order)
        assert binding == {"slew": "ss_cold", "supply_current": "ff_hot", "gbw_low": "ss_cold",
                           "gbw_high": "ff_hot", "phase_margin": "ss_cold", "dc_gain": "ff_hot",
                           "bias_low": "ss_cold", "bias_high": "ff_hot"}


def test_misses_just_past_each_limit():
    cases = [
        (dict(gbw=4.99e6), "gbw: 4.99 MHz at edge, the limit is at least 5"),
        (dict(gbw=15.01e6), "gbw_ceiling: 15 MHz at edge, the limit is at most 15"),
        (dict(slew=4.99e6), "slew_rise: 4.99 V/us at edge, the limit is at least 5"),
        (dict(supply_current=80.1e-6), "supply_current: 80.1 uA at edge, the limit is at most 80"),
        (dict(phase_margin=59.9), "phase_margin: 59.9 deg at edge, the limit is at least 60"),
        (dict(gain_db=74.9), "dc_gain: 74.9 dB at edge, the limit is at least 75"),
    ]
    for figures, expected in cases:
        found = opamp.misses([fake_prediction("tt"), fake_prediction("edge", **figures)], LIMITS)
        print(f"{figures}: {found}")
        assert expected in found

    # Pass figures just inside every limit
    inside = fake_prediction("edge", gbw=5.01e6, slew=5.01e6, supply_current=79.9e-6, phase_margin=60.1,
                             gain_db=75.1)
    assert opamp.misses([inside], LIMITS) == []


def two_pole_by_hand(gain, first, second):
    """Solve |L| = 1 and the phase margin of a two-pole loop, the first pole far below the crossing."""
    product = gain * first
    unity = math.sqrt((-1 + math.sqrt(1 + 4 * product ** 2 / second ** 2)) * second ** 2 / 2)
    return unity, 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))


def test_margin_of_a_two_pole_loop_by_hand():
    far = 1e15
    parts = {"gain": 1e4, "first": 100.0, "second": 10e6, "fourth": far, "zero": far, "mirror": far, "pair": far,
             "gate7": far, "gate7_zero": far}
    for second in (10e6, 1e6):
        unity, expected = two_pole_by_hand(1e4, 100.0, second)
        found_unity, found_margin = opamp.margin({**parts, "second": second})
        print(f"p2 {second / 1e6:g} MHz: unity {found_unity / 1e6:.4f} MHz against {unity / 1e6:.4f}, "
              f"margin {found_margin:.3f} deg against {expected:.3f}")
        assert found_unity == pytest.approx(unity, rel=1e-4)
        assert found_margin == pytest.approx(expected, abs=0.05)

    # Check that a right-half-plane zero takes margin and a left-half-plane one gives it
    plain = opamp.margin(parts)[1]
    assert opamp.margin({**parts, "zero": 2e6})[1] < plain - 20
    assert opamp.margin({**parts, "zero": -2e6})[1] > plain + 4

    # Take the phase of M7's gate pole less its zero, where Gm2 is whole again, as worked by hand
    unity, _ = opamp.margin(parts)
    pole, zero = 3 * unity, 6 * unity
    found_unity, found_margin = opamp.margin({**parts, "gate7": pole, "gate7_zero": zero})
    lags = (100.0, 10e6, pole)
    expected = 180 - math.degrees(sum(math.atan(found_unity / lag) for lag in lags) - math.atan(found_unity / zero))
    print(f"M7's gate pole at 3 times the unity-gain frequency: {found_margin:.3f} deg against {expected:.3f}, "
          f"{plain - found_margin:.2f} deg less than without it")
    assert found_margin == pytest.approx(expected, abs=0.05)
    assert 5 < plain - found_margin < 12


def test_read_corners_and_limits(tmp_path):
    print("reading the locked limits")
    corners = opamp.read_corners("signoff/opamp.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold",
                                                    "ff_hot"]
    assert corners[3] == Corner("ss_cold", "ss", 3.3, -40, "high", "high")
    limits = opamp.read_limits("signoff/opamp.limits.toml")
    assert limits["gbw"] == (5, None) and limits["supply_current"] == (None, 80)

    # Refuse a missing, a garbled and an empty file
    with pytest.raises(SizingError, match="absent.toml: can't read"):
        opamp.read_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SizingError, match="garbled.toml: not TOML"):
        opamp.read_corners(garbled)
    lacking = tmp_path / "lacking.toml"
    lacking.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\n")
    with pytest.raises(SizingError, match="lacking.toml: corner tt has no temp"):
        opamp.read_corners(lacking)
    with pytest.raises(SizingError, match="lacking.toml: no binding row"):
        opamp.read_limits(lacking)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """Run gusla size into a temporary file and keep its output."""
    out = tmp_path_factory.mktemp("size") / "opamp_sizes.toml"
    lines = []
    print("running gusla size")
    limits, crossings = ROOT / "signoff" / "opamp.limits.toml", ROOT / "signoff" / "opamp_crossings.limits.toml"
    status = opamp.run_sizing(limits, crossings, out, log=lines.append)
    assert status == 0
    sizes, corners, limits = opamp.size(limits, crossings, log=lambda line: None)
    predictions = [opamp.predict(sizes, corner) for corner in corners]
    return out, lines, sizes, predictions


def test_committed_sizes_are_what_gusla_size_writes(sized):
    out = sized[0]
    print(f"comparing {out.name} with gusla/blocks/opamp_sizes.toml")
    assert out.read_text() == (ROOT / "gusla" / "blocks" / "opamp_sizes.toml").read_text()


def test_predictions_meet_the_specification(sized):
    predictions = sized[3]
    names = [prediction.corner.name for prediction in predictions]
    print(f"predicted at {', '.join(names)}")
    assert len(predictions) == 13

    # Hold every corner's GBW product, and the binding corners' slew, supply current and margin
    for prediction in predictions:
        assert 5e6 <= prediction.gbw <= 15e6, prediction.corner.name
    binding = opamp.binding_corners(predictions)
    by_name = {prediction.corner.name: prediction for prediction in predictions}
    print(f"least slew at {binding['slew']}, greatest supply current at {binding['supply_current']}, "
          f"least phase margin at {binding['phase_margin']}")
    assert by_name[binding["slew"]].slew >= 5e6
    assert by_name[binding["supply_current"]].supply_current <= 80e-6
    assert 65 <= by_name[binding["phase_margin"]].phase_margin <= 80

    # Require the binding corners that the plan's bias study named
    assert binding["bias_low"] in ("ss_cold", "ff_cold_high_rc")
    assert binding["bias_high"] in ("ff_hot", "ss_hot_low_rc")


def test_prediction_at_tt_by_hand(sized):
    sizes, predictions = sized[2], sized[3]
    typical = next(prediction for prediction in predictions if prediction.corner.name == "tt")

    # Work out Cc from the kit's nominal MIM law, 2 fF per um2 on (w + 0.15 um) squared, and its wiring
    side = sizes.mim_width
    miller_cap = 4 * 2e-15 * (side + 0.15) ** 2 * 1.048
    print(f"Cc {typical.miller * 1e12:.4f} pF against {miller_cap * 1e12:.4f} pF by hand")
    assert typical.miller == pytest.approx(miller_cap, rel=1e-3)

    # Work out the tail node from its 60 fF of wiring and a fifth of the pair's gate, from the table
    pair = opamp.operating_point("pfet", typical.corner, sizes.pair_length, 2, 4 * sizes.pair_width, typical.tail / 2)
    tail_cap = 60e-15 + 0.2 * pair.cgg
    print(f"tail node {typical.tail_capacitance * 1e15:.1f} fF against {tail_cap * 1e15:.1f} fF by hand")
    assert typical.tail_capacitance == pytest.approx(tail_cap, rel=1e-6)

    # Work out the slew rate and the GBW product from the tail current and the pair's gm
    slew = typical.tail / (miller_cap + tail_cap)
    gbw = typical.input_gm / (2 * math.pi * miller_cap)
    print(f"slew {typical.slew / 1e6:.3f} V/us against {slew / 1e6:.3f}, GBW {typical.gbw / 1e6:.3f} MHz "
          f"against {gbw / 1e6:.3f}")
    assert typical.slew == pytest.approx(slew, rel=1e-3)
    assert typical.gbw == pytest.approx(gbw, rel=1e-3)

    # Expect the bench's GBW figure, |L| times f at 100 kHz, near gm1/(2 pi Cc)
    assert typical.gbw_bench == pytest.approx(typical.gbw, rel=0.05)

    # Work out M7's gate pole from MB1 and MB2, two units each in two fingers, against M7's gate and 35 fF
    core = typical.core_current
    floating_gm = (opamp.operating_point("nfet", typical.corner, 1, 1, 2 * sizes.floating_nmos_width, 2 * core).gm
                   + opamp.operating_point("pfet", typical.corner, 1, 1, 2 * sizes.floating_pmos_width, 2 * core).gm)
    pull_up = opamp.operating_point("pfet", typical.corner, 1, 2, sizes.output_fingers * sizes.pmos_output_unit,
                                    typical.output_current)
    gate7 = floating_gm / (2 * math.pi * (pull_up.cgg + 35e-15))
    print(f"M7's gate pole {typical.gate7_pole / 1e6:.2f} MHz against {gate7 / 1e6:.2f} MHz by hand, "
          f"{floating_gm * 1e6:.1f} uS on {pull_up.cgg * 1e15:.1f} fF of gate")
    assert typical.gate7_pole == pytest.approx(gate7, rel=1e-6)

    # Count the supply current in units of the core's current: 2 core, 10 tail, 4 floating, 1 replica, 2 references
    supply = 19 * typical.core_current + typical.output_current + typical.startup_current
    assert typical.supply_current == pytest.approx(supply, rel=1e-6)
    assert typical.output_current == pytest.approx(sizes.output_fingers * typical.core_current, rel=1e-9)


def test_corner_order_does_not_change_the_sizes(tmp_path, sized):
    out = sized[0]

    # Reverse the corners of both limits files
    for name in ("opamp.limits.toml", "opamp_crossings.limits.toml"):
        text = (ROOT / "signoff" / name).read_text()
        head, *blocks = text.split("[[corner]]")
        last = blocks[-1]
        cut = last.index("[[spec]]")
        blocks[-1], tail = last[:cut], last[cut:]
        (tmp_path / name).write_text(head + "".join("[[corner]]" + block for block in reversed(blocks)) + tail)
    print("running gusla size on the corners in reverse order")
    reversed_out = tmp_path / "reversed.toml"
    opamp.run_sizing(tmp_path / "opamp.limits.toml", tmp_path / "opamp_crossings.limits.toml", reversed_out,
                     log=lambda line: None)

    # Compare everything below the header, which names the limits file
    assert reversed_out.read_text().split("\n", 4)[4] == out.read_text().split("\n", 4)[4]


def test_misses_are_refused_and_nothing_is_written(tmp_path):
    limits = (ROOT / "signoff" / "opamp.limits.toml").read_text()
    tight = tmp_path / "tight.limits.toml"
    tight.write_text(limits.replace('max = 80\nunit = "uA"', 'max = 20\nunit = "uA"'))
    out = tmp_path / "sizes.toml"
    lines = []
    print("running gusla size with a supply current limit of 20 uA")
    with pytest.raises(SizingError, match="miss the specification, so .*sizes.toml was not written"):
        opamp.run_sizing(tight, ROOT / "signoff" / "opamp_crossings.limits.toml", out, log=lines.append)
    assert any("MISS supply_current" in line for line in lines)
    assert not out.exists()


def kit_header(title, corner, kit):
    """Return a deck's title, the kit's models at a corner of the limits, and its supply."""
    files = [f"parameters_fet_{corner.process}", f"parameters_res_{corner.res}", f"parameters_cap_{corner.cap}",
             "models_global", "models_fet", "models_resistors", "models_capacitors", "models_diodes"]
    lines = [f"* {title}, written by tests/test_sizing.py",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/{name}.spice" for name in files]
    return lines + [f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd:g}"]


def kit_path():
    """Return the folder of the kit's continuous models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    return f"{pdk}/sky130A/libs.tech/combined/continuous"


def sensed_current(folder, deck, name):
    """Run a deck that prints i(vsense) and return that current, failing on any ngspice error."""
    log, clean = run_ngspice(folder, deck, name)
    found = re.search(r"^i\(vsense\) = (\S+)", log, re.M)
    assert clean and found, f"ngspice failed, see {folder / (name + '.log')}"
    return float(found.group(1))


def core_deck(sizes_file, corner, kit):
    """Write the bias core of the sizes file as an ngspice deck at a corner of the limits."""
    sizes = tomllib.loads(sizes_file.read_text())
    devices = {device["name"]: device for device in sizes["mos"]}
    resistors = sizes["resistors"]
    lines = kit_header("Bias core of the sized op-amp", corner, kit) + ["vsense vdd diode_source 0"]

    # Repeat each finger as its own instance
    def fingers(name, drain, gate, source, body):
        device = devices[name]
        model = f"sky130_fd_pr__{device['type']}_g5v0d10v5"
        return [f"x{name}_{number} {drain} {gate} {source} {body} {model} w={device['w']} l={device['l']}"
                for number in range(device["fingers"])]
    lines += fingers("MC1", "pbias", "pbias", "diode_source", "diode_source")
    lines += fingers("MC2", "nbias", "pbias", "degenerated", "degenerated")
    lines += fingers("MC3", "pbias", "nbias", "0", "0")
    lines += fingers("MC4", "nbias", "nbias", "0", "0")

    # Chain the Rb units from the supply to the degenerated source
    units = resistors["rb_units"]
    nodes = ["vdd"] + [f"rb_{number}" for number in range(1, units)] + ["degenerated"]
    lines += [f"xrb{number} {nodes[number]} {nodes[number + 1]} 0 sky130_fd_pr__res_high_po "
              f"w={resistors['w']} l={resistors['l']}" for number in range(units)]

    # Start the core in its conducting state
    lines += [".nodeset v(pbias)=2.0 v(nbias)=0.9", ".control", "set num_threads=1", "op",
              "print i(vsense)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bias_core_against_ngspice(tmp_path, sized):
    out, sizes, predictions = sized[0], sized[2], sized[3]
    kit = kit_path()

    # Simulate the core at the corner that binds the slew rate
    binding = opamp.binding_corners(predictions)["slew"]
    prediction = next(found for found in predictions if found.corner.name == binding)
    print(f"running the bias core at {binding} in ngspice")
    simulated = sensed_current(tmp_path, core_deck(out, prediction.corner, kit), "core")

    # Hold the table's solution within 15 %, which the finger widths and the nearest-VDS tables explain
    print(f"core current {simulated * 1e6:.3f} uA in ngspice, {prediction.core_current * 1e6:.3f} uA predicted, "
          f"{100 * (prediction.core_current / simulated - 1):+.1f} %")
    assert prediction.core_current == pytest.approx(simulated, rel=0.15)


def pull_up_deck(sizes_file, corner, kit):
    """Write the start-up pull-up of the sizes file, pieces in series into a grounded SU, as a deck."""
    device = next(device for device in tomllib.loads(sizes_file.read_text())["mos"] if device["name"] == "MS1")
    pieces = device.get("series", 1)
    nodes = ["vdd"] + [f"piece_{number}" for number in range(1, pieces)] + ["su"]
    lines = kit_header("Start-up pull-up of the sized op-amp", corner, kit) + ["vsense su 0 0"]
    lines += [f"xms1_{number} {nodes[number + 1]} 0 {nodes[number]} vdd sky130_fd_pr__pfet_g5v0d10v5 "
              f"w={device['w']} l={device['l']}" for number in range(pieces)]
    lines += [".control", "set num_threads=1", "op", "print i(vsense)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_start_up_pull_up_against_ngspice(tmp_path, sized, corner):
    out, predictions = sized[0], sized[3]
    prediction = next(found for found in predictions if found.corner.name == corner)

    # Hold SU at VSS, as the running core does through MS2
    print(f"running the start-up pull-up at {corner} in ngspice")
    simulated = sensed_current(tmp_path, pull_up_deck(out, prediction.corner, kit_path()), "pull_up")

    # Hold the 1/L scaling of the L 4 um table within 30 %
    print(f"pull-up current {simulated * 1e9:.1f} nA in ngspice, {prediction.startup_current * 1e9:.1f} nA "
          f"predicted, {100 * (prediction.startup_current / simulated - 1):+.1f} %")
    assert prediction.startup_current == pytest.approx(simulated, rel=0.30)


def test_command_line_fails_on_a_missing_limits_file(tmp_path, capsys):
    from gusla.cli import main
    print("running gusla size on a limits file that is not there")
    status = main(["size", "--limits", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "sizes.toml")])
    assert status == 1
    assert "absent.toml: can't read the limits" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


# Garble one thing in a copy of a locked limits file, with the message that it must give
GARBLED = [
    ("opamp.limits.toml", 'figure = "loop.gbw_mhz"\nmin = 5\n', 'figure = "loop.gbw_mhz"\nmin = "x"\n',
     "row gbw: min = 'x' is not a finite number"),
    ("opamp.limits.toml", 'figure = "loop.pm_deg"\nmin = 60\n', 'figure = "loop.pm_deg"\n',
     "binding row phase_margin has neither min nor max"),
    ("opamp.limits.toml", 'figure = "step.slew_fall_v_per_us"\nmin = 5\n',
     'figure = "step.slew_fall_v_per_us"\nmin = true\n', "row slew_fall: min = True is not a finite number"),
    ("opamp.limits.toml", 'max = 80\n', 'max = [80]\n', "row supply_current: max = [80] is not a finite number"),
    ("opamp.limits.toml", 'min = 75\n', 'min = nan\n', "row dc_gain: min = nan is not a finite number"),
    ("opamp.limits.toml", 'figure = "supply.idd_ua"\n', '', "row supply_current has no figure"),
    ("opamp.limits.toml", 'name = "gbw_ceiling"\n', '', "[[spec]] entry 3 has no name"),
    ("opamp.limits.toml", 'name = "gbw_ceiling"\n', 'name = "gbw"\n', "row gbw appears twice"),
    ("opamp.limits.toml", 'figure = "loop.gbw_mhz"\nmin = 5\n', 'figure = "loop.gbw_mhz"\nmax = 20\n',
     "row gbw has no min, which the sizing reads"),
    ("opamp.limits.toml", 'unit = "nV/rtHz"\nstretch = true\n', 'unit = "nV/rtHz"\nstretch = "yes"\n',
     "row noise: stretch = 'yes' is neither true nor false"),
    ("opamp.limits.toml", 'name = "tt_hot"\nprocess = "tt"\n', 'name = "tt_hot"\nprocess = 5\n',
     "corner tt_hot: process = 5 is not one of tt, ss, ff, sf, fs"),
    ("opamp.limits.toml", 'temp = -40\nres = "low"\n', 'temp = -40\nres = "medium"\n',
     "corner ff_cold: res = 'medium' is not one of nom, high, low"),
    ("opamp.limits.toml", 'name = "tt_cold"\nprocess = "tt"\nvdd = 3.3\ntemp = -40\n',
     'name = "tt_cold"\nprocess = "tt"\nvdd = 3.3\n', "corner tt_cold has no temp"),
    ("opamp.limits.toml", 'name = "tt_cold"\n', '', "[[corner]] entry 2 has no name"),
    ("opamp.limits.toml", '[[corner]]', '[[corners]]', "no [[corner]] entries"),
    ("opamp_crossings.limits.toml", 'name = "ss_cold_3v0"\nprocess = "ss"\nvdd = 3.0\n',
     'name = "ss_cold_3v0"\nprocess = "ss"\nvdd = "3.0"\n',
     "corner ss_cold_3v0: vdd = '3.0' is not a finite number"),
    ("opamp_crossings.limits.toml", 'name = "ff_hot_3v0"\nprocess = "ff"\nvdd = 3.0\ntemp = 125\nres = "low"\n'
     'cap = "low"\n', 'name = "ff_hot_3v0"\nprocess = "ff"\nvdd = 3.0\ntemp = 125\nres = "low"\n'
     'cap = ["low"]\n', "corner ff_hot_3v0: cap = ['low'] is not one of nom, high, low"),
    ("opamp_crossings.limits.toml", 'figure = "loop.pm_deg"\nmin = 60\n', 'figure = "loop.pm_deg"\nmin = "60"\n',
     "row phase_margin: min = '60' is not a finite number"),
]


def limits_copies(folder, edits):
    """Copy both locked limits files into a folder, replacing every occurrence of each edit's text."""
    paths = {}
    for name in ("opamp.limits.toml", "opamp_crossings.limits.toml"):
        text = (ROOT / "signoff" / name).read_text()
        for file, old, new in edits:
            if file == name:
                assert old in text, f"{old!r} is not in {name}"
                text = text.replace(old, new)
        paths[name] = folder / name
        paths[name].write_text(text)
    return paths["opamp.limits.toml"], paths["opamp_crossings.limits.toml"]


@pytest.mark.parametrize("file, old, new, message", GARBLED, ids=[case[3] for case in GARBLED])
def test_command_line_refuses_a_garbled_limits_file(tmp_path, capsys, file, old, new, message):
    from gusla.cli import main
    limits, crossings = limits_copies(tmp_path, [(file, old, new)])
    garbled = limits if file == "opamp.limits.toml" else crossings
    out = tmp_path / "sizes.toml"
    arguments = ["size", "--limits", str(limits), "--crossings", str(crossings), "--out", str(out)]

    # Refuse with no sizes file before
    print(f"running gusla size on {file} with {message}")
    assert main(arguments) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert f"gusla size: ERROR: {garbled}: {message}" in err
    assert not out.exists()

    # Refuse again over an old sizes file and keep its bytes
    out.write_bytes(b"# old sizes\n")
    assert main(arguments) == 1
    assert f"gusla size: ERROR: {garbled}: {message}" in capsys.readouterr().err
    assert out.read_bytes() == b"# old sizes\n"


def test_read_refuses_garbled_tables(tmp_path):
    cases = [
        ('kind = "analog"\ncorner = "tt"\n', opamp.read_corners, "[[corner]] is not a list of tables"),
        ('kind = "analog"\nspec = [1, 2]\n', opamp.read_limits, "[[spec]] is not a list of tables"),
        ("[[spec]\nname = 'gbw'\n", opamp.read_limits, "not TOML"),
        ('[[spec]]\nname = 5\nfigure = "loop.gbw_mhz"\nmin = 5\n', opamp.read_limits,
         "[[spec]] entry 1: name = 5 is not a string"),
    ]
    for number, (text, reader, message) in enumerate(cases):
        path = tmp_path / f"case{number}.toml"
        path.write_text(text)
        print(f"{reader.__name__} on {text!r}")
        with pytest.raises(SizingError) as raised:
            reader(path)
        assert str(raised.value).startswith(f"{path}: {message}")

    # Refuse a file that is not UTF-8 text
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"\xff\xfe[[spec]]\n")
    with pytest.raises(SizingError, match="binary.toml: not TOML"):
        opamp.read_limits(binary)


def test_integer_and_float_values_still_size(tmp_path, capsys):
    from gusla.cli import main

    # Give an integer where the locked files have a float, and a float where they have an integer
    edits = [
        ("opamp.limits.toml", 'figure = "swing.low_margin_v"\nmax = 0.3\n', 'figure = "swing.low_margin_v"\nmax = 1\n'),
        ("opamp.limits.toml", 'figure = "loop.gbw_mhz"\nmin = 5\n', 'figure = "loop.gbw_mhz"\nmin = 5.0\n'),
        ("opamp_crossings.limits.toml", 'name = "ss_cold_3v0"\nprocess = "ss"\nvdd = 3.0\n',
         'name = "ss_cold_3v0"\nprocess = "ss"\nvdd = 3\n'),
    ]
    limits, crossings = limits_copies(tmp_path, edits)
    out = tmp_path / "sizes.toml"
    print("running gusla size with max = 1 for swing_low, min = 5.0 for gbw and vdd = 3 at ss_cold_3v0")
    assert main(["size", "--limits", str(limits), "--crossings", str(crossings), "--out", str(out)]) == 0
    capsys.readouterr()

    # Compare everything below the header, which names the limits file
    committed = (ROOT / "gusla" / "blocks" / "opamp_sizes.toml").read_text()
    assert out.read_text().split("\n", 4)[4] == committed.split("\n", 4)[4]
