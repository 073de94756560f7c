# Op-amp supply current bench on a test model

import re

import pytest

from tests.conftest import ROOT, run_ngspice

BENCH = ROOT / "benches" / "supply.sp"
MODELS = ROOT / "tests" / "benches"
VDD = 3.3

# Match the printed figures
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)


def run_bench(folder, model):
    """Run benches/supply.sp on a test model as signoff would, and return its figures."""
    body = BENCH.read_text().split("\n", 1)[1]
    text = "\n".join([f"* Supply bench on {model.name}", f".param vdd={VDD}", f'.include "{model}"', body])
    log, clean = run_ngspice(folder, text, "supply")
    assert clean, f"ngspice failed, see {folder / 'supply.log'}"
    figures = {}
    for name, value in FIGURE.findall(log):
        assert name not in figures, f"{name} is printed twice"
        figures[name] = float(value)
    return figures


def test_resistor_model_draws_vdd_over_r(tmp_path):
    resistance = 82.5e3
    expected = 1e6 * VDD / resistance
    print(f"running the supply bench on an 82.5 kOhm resistor from VDD to VSS, expecting {expected:.3f} uA by hand")
    figures = run_bench(tmp_path, MODELS / "opamp_resistor.spice")
    print(f"  idd_ua = {figures.get('idd_ua')}")
    assert figures["idd_ua"] == pytest.approx(expected, rel=5e-3)
