# Op-amp current budget

import math
import re
import tomllib
from functools import partial

import pytest

from gusla.blocks.opamp import Opamp, write_netlist
from gusla.cli import main
from gusla.studies.current import (FIGURES, Figure, check_samples, current_budget, device_groups, measure_figure,
                                   read_samples, run_current_budget)
from gusla.studies.netlist import Device, named_devices
from gusla.studies.offset import step_sensitivities
from gusla.studies.scratch import InputError, StudyError
from tests.conftest import ROOT

SIZES = ROOT / "gusla" / "blocks" / "opamp_sizes.toml"

# Run at most two simulations at a time
JOBS = 2

# Take the kit's threshold mismatch by hand, in mV um
COEFFICIENTS = {"nfet": 8.2, "pfet": 12.0}

SUPPLY, SLEW = FIGURES


@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    """Write the op-amp's netlist from the committed sizes, and return the block and the netlist."""
    out = tmp_path_factory.mktemp("current") / "opamp.spice"
    print(f"writing {out.name} from {SIZES.name}")
    write_netlist(SIZES, out)
    return Opamp(SIZES), out


def made_up(name, kind, area):
    """Return a device of a made-up cell with one finger."""
    return Device(name, None, (f"X{name}",), (("XM1", "G"),), kind, area)


# Shares and groups

def test_share_against_a_hand_calculation(opamp):
    # Read MC1's size from the sizes file here, without the code under test
    block, _ = opamp
    entry = next(item for item in tomllib.loads(SIZES.read_text())["mos"] if item["name"] == "MC1")
    area = entry["w"] * entry["l"] * entry["fingers"]
    sensitivity = 1.0722
    hand = sensitivity * 12.0 / math.sqrt(area)
    print(f"MC1 w {entry['w']} l {entry['l']} x {entry['fingers']}: {sensitivity} uA/mV x 12 / sqrt({area:g}) "
          f"= {hand:.4f} uA by hand")

    # Add a made-up nfet of 4 um2 at -0.5 uA/mV, 0.5 x 8.2 / 2 = 2.05 uA by hand
    mc1 = named_devices(block, ["MC1"])[0]
    devices = [mc1, made_up("MX", "nfet", 4.0)]
    groups = {"MC1": "bias core with Rb", "MX": "made up"}
    shares, sums, total = current_budget(devices, groups, {"MC1": sensitivity, "MX": -0.5}, COEFFICIENTS)
    print(f"shares {[(share.name, share.share) for share in shares]}, total {total:.4f} uA")
    found = {share.name: share for share in shares}
    assert found["MC1"].share == pytest.approx(hand, rel=1e-9)
    assert found["MC1"].sigma_vt_mv == pytest.approx(12.0 / math.sqrt(area), rel=1e-9)
    assert found["MX"].share == pytest.approx(2.05, rel=1e-9)
    assert total == pytest.approx(math.sqrt(hand ** 2 + 2.05 ** 2), rel=1e-9)

    # Expect the larger share first, whichever device it is at the committed sizes
    by_hand = sorted([("bias core with Rb", hand), ("made up", 2.05)], key=lambda item: item[1], reverse=True)
    assert [share.name for share in shares] == (["MC1", "MX"] if hand > 2.05 else ["MX", "MC1"])
    assert sums == [(name, pytest.approx(value)) for name, value in by_hand]


@pytest.mark.parametrize("reverse", [False, True])
def test_groups_in_both_orders(reverse):
    # Work out by hand: the pair 0.3 x 12 / 10 = 0.36 in each of two, the sink 0.2 x 8.2 / 2 = 0.82, the tail 0.6
    devices = [made_up("M1", "pfet", 100.0), made_up("M2", "pfet", 100.0), made_up("M9", "nfet", 4.0),
               made_up("M5", "pfet", 400.0)]
    groups = {"M1": "pair", "M2": "pair", "M9": "sink", "M5": "tail"}
    sensitivities = {"M1": 0.3, "M2": -0.3, "M9": 0.2, "M5": 1.0}
    if reverse:
        devices = devices[::-1]
    shares, sums, total = current_budget(devices, groups, sensitivities, COEFFICIENTS)
    print(f"given {[device.name for device in devices]}: groups {sums}, total {total:.5f}")
    assert [name for name, _ in sums] == ["sink", "tail", "pair"]
    assert [share.name for share in shares[:2]] == ["M9", "M5"]
    assert sums[2][1] == pytest.approx(0.36 * math.sqrt(2), rel=1e-9)
    assert total == pytest.approx(math.sqrt(2 * 0.36 ** 2 + 0.82 ** 2 + 0.6 ** 2), rel=1e-9)


def test_supply_paths_groups_hold_every_device(opamp):
    block, _ = opamp
    devices = named_devices(block)
    groups = device_groups(block, devices)
    print(", ".join(f"{name} {group}" for name, group in groups.items()))
    assert groups["MC1"] == groups["MC2"] == "bias core with Rb"
    assert groups["M1"] == groups["M4"] == "input pair and load mirror"
    assert groups["M11"] == groups["M15"] == "class-AB references"
    assert groups["M5"] == "tail source"
    assert len(groups) == len(devices)


def test_device_without_sensitivity_or_coefficient_is_refused():
    devices = [made_up("M5", "pfet", 16.0), made_up("M9", "nokit", 16.0)]
    print("counting M5 without its sensitivity, then a device of type nokit")
    with pytest.raises(InputError, match="no sensitivity or group for the devices M5"):
        current_budget(devices[:1], {"M5": "tail"}, {}, COEFFICIENTS)
    with pytest.raises(InputError, match="M9: no mismatch coefficient for type 'nokit'"):
        current_budget(devices, {"M5": "tail", "M9": "sink"}, {"M5": 0.1, "M9": 0.1}, COEFFICIENTS)


# Comparison with the samples

@pytest.mark.parametrize("total, holds", [(5.0, True), (5.001, False), (3.0, True), (2.999, False)])
def test_samples_bound_on_both_sides(total, holds):
    # Hold a budget to samples of sigma 4.0: 25 % allows 3.0 to 5.0
    print(f"budget {total} against samples' 4.0")
    if holds:
        assert check_samples("made up", total, 4.0) == pytest.approx(total / 4.0)
    else:
        with pytest.raises(StudyError, match=r"^made up: the budget's sigma .* beyond 25 %"):
            check_samples("made up", total, 4.0)


def test_samples_of_no_spread_are_refused():
    with pytest.raises(StudyError, match="the samples' sigma is 0"):
        check_samples("made up", 1.0, 0.0)


def write_sample_logs(run, texts):
    """Write one run.log a sample of the supply figure, a text of None leaving the log out."""
    for number, text in enumerate(texts, start=1):
        if text is not None:
            folder = run / "spec" / SUPPLY.bench / f"{SUPPLY.corner}_sample_{number}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)


@pytest.mark.parametrize("second, message", [
    ("supply: output at 1.65 V in unity gain\n", r"sample 2: the run printed idd_ua 0 times, not once"),
    ("idd_ua = 73.1\nidd_ua = 73.2\n", r"sample 2: the run printed idd_ua 2 times, not once"),
    ("idd_ua = 7.3e+0x\n", r"sample 2: idd_ua = '7\.3e\+0x' is not a number"),
    (None, r"sample 2: the run left no log"),
])
def test_garbled_sample_is_refused(tmp_path, second, message):
    write_sample_logs(tmp_path, ["idd_ua = 73.5\n", second, "idd_ua = 74.0\n"])
    print(f"reading samples whose second log is {second!r}")
    with pytest.raises(StudyError, match=rf"^supply\.idd_ua at ff_hot {message}"):
        read_samples(str(SUPPLY), tmp_path, SUPPLY, 3)


def test_samples_are_read_in_order(tmp_path):
    write_sample_logs(tmp_path, ["idd_ua = 73.5\n", "idd_ua          =  7.21e+01\n"])
    assert read_samples(str(SUPPLY), tmp_path, SUPPLY, 2) == [73.5, 72.1]


# Bad input

def test_bad_input_stops_the_command(opamp, tmp_path, capsys):
    _, netlist = opamp
    cases = [(["--netlist", str(tmp_path / "none.spice")], "none.spice: can't read the netlist"),
             (["--netlist", str(netlist), "--devices", "M5,M99"], "no device M99 in the op-amp"),
             (["--netlist", str(netlist), "--samples", "1"], "--samples 1: allowed 0, or whole numbers from 2"),
             (["--netlist", str(netlist), "-j", "0"], "-j 0: allowed whole numbers from 1")]
    for arguments, message in cases:
        print(f"running current-budget {' '.join(arguments)}")
        assert main(["current-budget", "--out", str(tmp_path)] + arguments) == 2
        assert message in capsys.readouterr().err


def test_unknown_corner_and_bench_are_refused(opamp, tmp_path, capsys):
    _, netlist = opamp
    for figure, message in [(Figure("Supply current", "supply", "idd_ua", "ss_warm", "uA"), "no corner ss_warm"),
                            (Figure("Supply current", "nobench", "idd_ua", "ff_hot", "uA"),
                             "no [[bench]] with a deck named nobench")]:
        print(f"running {figure}")
        assert run_current_budget(SIZES, netlist, tmp_path, 1, figures=(figure,)) == 2
        assert message in capsys.readouterr().err


# Runs

def test_slew_step_is_linear_and_above_the_numerical_floor(opamp, tmp_path):
    # Step MC1, the largest share, by 1 and 2 mV, and the start-up device MS2, which is off
    block, netlist = opamp
    text = netlist.read_text()
    mc1, ms2 = named_devices(block, ["MC1", "MS2"])
    measure = partial(measure_figure, figure=SLEW, deck=ROOT / "benches" / "step.sp", root=ROOT,
                      project_config="signoff/opamp.toml")
    found = {}
    for step, devices in ((1.0, [mc1, ms2]), (2.0, [mc1])):
        print(f"{SLEW}: {step:g} mV on {' '.join(device.name for device in devices)}")
        _, found[step] = step_sensitivities(block, text, devices, tmp_path / f"step{step:g}", JOBS, step, measure,
                                            lambda value: f"{value:.6g} V/us")
    print(f"MC1 {found[1.0]['MC1']:+.5f} V/us per mV at 1 mV, {found[2.0]['MC1']:+.5f} at 2 mV; "
          f"MS2 {found[1.0]['MS2']:+.1e}")
    assert found[2.0]["MC1"] == pytest.approx(found[1.0]["MC1"], rel=0.03)
    assert abs(found[1.0]["MS2"]) < 0.01 * abs(found[1.0]["MC1"])


def test_budget_against_40_samples(opamp, tmp_path, capsys):
    _, netlist = opamp
    print(f"running the budget and 40 samples of each figure, {JOBS} at a time")
    status = run_current_budget(SIZES, netlist, tmp_path, JOBS, samples=40)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    for figure in FIGURES:
        assert re.search(rf"^{figure.name} .* {figure.corner} .* within 25 %$", printed, re.M), figure
