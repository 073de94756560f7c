# Input offset budget

import math
import os
import subprocess

import pytest

from gusla.report import mismatch_summary, read_config
from gusla.sizing import opamp
from gusla.sizing.offset import BudgetError, Group, budget, coefficient
from tests.conftest import ROOT

COEFFICIENTS = {"nfet": 8.2e-3, "pfet": 12e-3}


def test_kit_coefficients():
    print("reading sw_mm_vth0 of both devices from the kit")
    assert coefficient("nfet") == pytest.approx(8.2e-3, rel=1e-9)
    assert coefficient("pfet") == pytest.approx(12e-3, rel=1e-9)
    with pytest.raises(BudgetError, match="type = 'nokit' is unknown"):
        coefficient("nokit")


def test_one_group_by_hand():
    # Work out two devices of 16 um2 at half a volt per volt: 0.5 * 8.2 / 4 = 1.025 mV each
    group = Group("mirror", "nfet", (16.0, 16.0), 0.5)
    shares, total = budget([group], COEFFICIENTS)
    print(f"share {shares[0].sigma * 1e3:.4f} mV against {1.025 * math.sqrt(2):.4f} mV by hand")
    assert shares[0].sigma == pytest.approx(1.025e-3 * math.sqrt(2), rel=1e-9)
    assert total == pytest.approx(shares[0].sigma, rel=1e-12)


def test_groups_in_both_orders():
    pair = Group("pair", "pfet", (144.0, 144.0), 1.0)
    mirror = Group("mirror", "nfet", (4.0, 4.0), 0.4)
    sink = Group("sink", "nfet", (64.0, 64.0), 0.25)
    found = []
    for order in ([pair, mirror, sink], [sink, mirror, pair]):
        shares, total = budget(order, COEFFICIENTS)
        print(f"{[group.name for group in order]}: total {total * 1e3:.4f} mV, largest {shares[0].group.name}")
        found.append((round(total, 15), shares[0].group.name, [share.group.name for share in shares]))
    assert found[0] == found[1]
    assert found[0][1] == "mirror"

    # Work out the total by hand: pair 1.4142, mirror 2.3193, sink 0.3624 mV
    hand = math.sqrt(2 * (12 / 12) ** 2 + 2 * (0.4 * 8.2 / 2) ** 2 + 2 * (0.25 * 8.2 / 8) ** 2) * 1e-3
    assert found[0][0] == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("areas, message", [
    ((16.0, 0.0), "sink: gate area 0.0 um2 is not above 0"),
    ((16.0, -4.0), "sink: gate area -4.0 um2 is not above 0"),
    ((), "sink: no gate area given"),
    ((16.0, None), "sink: gate area None um2 is not above 0"),
])
def test_bad_area_is_refused(areas, message):
    print(f"refusing areas {areas}")
    with pytest.raises(BudgetError, match=message):
        budget([Group("pair", "pfet", (100.0, 100.0), 1.0), Group("sink", "nfet", areas, 0.2)], COEFFICIENTS)


def test_unknown_type_and_empty_budget_are_refused():
    with pytest.raises(BudgetError, match="sink: no mismatch coefficient for type 'nokit'"):
        budget([Group("sink", "nokit", (16.0,), 0.2)], COEFFICIENTS)
    with pytest.raises(BudgetError, match="no groups to count"):
        budget([], COEFFICIENTS)


def test_missing_device_is_refused():
    sizes, corners, _ = opamp.size(log=lambda line: None)
    typical = opamp.predict(sizes, next(corner for corner in corners if corner.name == "tt"))
    found = [device for device in opamp.devices(sizes, typical) if device.name != "M17"]
    print("counting the budget without M17")
    with pytest.raises(opamp.SizingError, match="the offset budget needs devices M17"):
        opamp.offset_groups(found, typical)


def test_prediction_against_300_samples(tmp_path):
    # Predict the sigma at tt from the sizing
    sizes, corners, _ = opamp.size(log=lambda line: None)
    typical = opamp.predict(sizes, next(corner for corner in corners if corner.name == "tt"))
    _, predicted = opamp.offset_report(opamp.devices(sizes, typical), typical)

    # Run the offset bench on 300 fixed-seed mismatch samples, as make mc does
    netlist = ROOT / "build" / "spice" / "opamp.spice"
    assert netlist.exists(), f"{netlist} is missing; run make all first"
    jobs = str(len(os.sched_getaffinity(0)))
    print(f"running 300 offset samples at tt on {jobs} cores")
    done = subprocess.run(["signoff", "sim", "signoff/opamp.toml", "offset", "--corner", "tt", "--samples", "300",
                           "--schematic", "-j", jobs, "--out", str(tmp_path / "mc")],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    values = tmp_path / "mc" / "spec" / "values.csv"
    assert values.exists(), f"signoff sim left no values.csv: {done.stdout[-2000:]}{done.stderr[-2000:]}"

    # Hold the prediction within 25 % of the samples' sigma, which catches a factor of 2
    limits = read_config(ROOT / "signoff" / "opamp.toml", ROOT)
    summary = next(found for found in mismatch_summary(values, limits) if found.spec.name == "offset_sigma")
    measured = summary.sigma * 1e-3
    print(f"offset sigma predicted {predicted * 1e3:.3f} mV, {summary.count} samples {measured * 1e3:.3f} mV")
    assert summary.count == 300
    assert predicted == pytest.approx(measured, rel=0.25)
