# Sizing predictions against the schematic

import re
import subprocess

import pytest

from gusla.blocks.opamp import write_netlist
from gusla.sizing import opamp
from tests.conftest import ROOT

SIZES = ROOT / "gusla" / "blocks" / "opamp_sizes.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
CROSSINGS = ROOT / "signoff" / "opamp_crossings.limits.toml"

# Hold GBW, slew and supply current within 30 % and the DC gain within 4 dB, each of
# which a factor of 2 breaks
RATIO_TOLERANCE = 0.30
GAIN_TOLERANCE_DB = 4.0

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Run the loop, step and supply benches at tt on a freshly written netlist."""
    folder = tmp_path_factory.mktemp("predictions")
    schematic = write_netlist(SIZES, folder / "opamp.spice")
    config = folder / "predictions.toml"
    benches = "".join(f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
                      for name in ("loop", "step", "supply"))
    config.write_text(f'include = "signoff/opamp.limits.toml"\n\n[[cell]]\nname = "opamp"\nlayout = ""\n'
                      f'schematic = "{schematic}"\n{benches}')
    figures = {}
    for bench in ("loop", "step", "supply"):
        print(f"running {bench} at tt")
        done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt", "--schematic", "--samples", "0"],
                              capture_output=True, text=True, cwd=ROOT, timeout=900)
        log = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench / "tt" / "run.log"
        assert log.exists(), done.stdout + done.stderr
        for name, value in FIGURE.findall(log.read_text()):
            figures[name] = float(value)
    print(f"measured at tt: {figures}")
    return figures


@pytest.fixture(scope="module")
def predicted():
    """Size the op-amp and predict its figures at tt."""
    sizes, corners, _ = opamp.size(LIMITS, CROSSINGS, log=lambda line: None)
    typical = next(corner for corner in corners if corner.name == "tt")
    return opamp.predict(sizes, typical)


def within(predicted_value, measured_value, name):
    ratio = predicted_value / measured_value
    print(f"{name}: predicted {predicted_value:.4g}, measured {measured_value:.4g}, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= RATIO_TOLERANCE, name


def test_gbw_prediction(measured, predicted):
    within(predicted.gbw_bench / 1e6, measured["gbw_mhz"], "GBW product MHz")


def test_slew_prediction(measured, predicted):
    within(predicted.slew / 1e6, measured["slew_rise_v_per_us"], "rising slew V/us")
    within(predicted.slew / 1e6, measured["slew_fall_v_per_us"], "falling slew V/us")


def test_supply_current_prediction(measured, predicted):
    within(predicted.supply_current * 1e6, measured["idd_ua"], "supply current uA")


def test_dc_gain_prediction(measured, predicted):
    difference = predicted.gain_db - measured["dc_gain_db"]
    print(f"DC gain: predicted {predicted.gain_db:.2f} dB, measured {measured['dc_gain_db']:.2f} dB, "
          f"difference {difference:+.2f} dB")
    assert abs(difference) <= GAIN_TOLERANCE_DB
