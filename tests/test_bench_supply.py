# Op-amp supply current bench on a test model

import pytest

from tests.conftest import ROOT, printed_figures

BENCH = ROOT / "benches" / "supply.sp"
MODELS = ROOT / "tests" / "benches"
VDD = 3.3


def test_resistor_model_draws_vdd_over_r(tmp_path):
    resistance = 82.5e3
    expected = 1e6 * VDD / resistance
    print(f"running the supply bench on an 82.5 kOhm resistor from VDD to VSS, expecting {expected:.3f} uA by hand")
    _, figures = printed_figures(tmp_path, BENCH, MODELS / "opamp_resistor.spice")
    print(f"  idd_ua = {figures.get('idd_ua')}")
    assert figures["idd_ua"] == pytest.approx(expected, rel=5e-3)
