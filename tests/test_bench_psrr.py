# Op-amp supply rejection bench on test models

import math
import re

import pytest

from tests.conftest import ROOT, figure, run_bench
from tests.test_bench_loop import model_values

DECK = ROOT / "benches" / "psrr.sp"
MODELS = ROOT / "tests" / "benches"
FREQUENCY = 1e3

# Solve by hand with the bench's load on OUT, in F
# The load sets the models' output pole at 31.8 MHz and moves their 1 kHz figures by about
# 1e-9 dB, so these tests can't tell a missing load; the loop bench does.
LOAD = 5e-12

# Hold each rejection to 0.001 dB
# The models are linear and meas prints seven digits. The loop's finite-gain term is 0.0087 dB,
# a VDD pole at 1 kHz is 3 dB, and swapped supplies are 17 dB or more.
TOLERANCE_DB = 1e-3

# Match a measure that failed
FAILED = re.compile(r"^\s*meas ac (\w+) .* failed!", re.M)


def hand_rejection_db(values, supply, frequency=FREQUENCY, load=LOAD):
    """Return a supply-coupled model's rejection of one supply in unity gain, in dB.

    The supply adds k/(1 + s rsense c) of its ripple to the input, and the loop passes
    A/(1 + A) of the input to OUT, with A = gm1 r1 gm2 (ro || CL).
    """
    s = 2j * math.pi * frequency
    gain = values["gm1"] * values["r1"] * values["gm2"] / (1 / values["ro"] + s * load)
    coupling = values[f"k{supply}"] / (1 + s * values["rsense"] * values[f"c{supply}"])
    return -20 * math.log10(abs(coupling * gain / (1 + gain)))


def run_psrr(folder, model):
    """Run the bench on a model and return its log, its status and its figures."""
    print(f"psrr bench on {model.name}")
    log, clean, figures = run_bench(folder, DECK, model)
    for name, values in figures.items():
        print(f"  {name} = {', '.join(values)}")
    for name in FAILED.findall(log):
        print(f"  meas {name} failed")
    return log, clean, figures


# Check a model that rejects VSS better and one that rejects VDD better
@pytest.mark.parametrize("name", ["opamp_psrr", "opamp_psrr_vss_worse"])
def test_rejections_match_hand_solution(tmp_path, name):
    model = MODELS / f"{name}.spice"
    values = model_values(model)
    hand = {"vdd_1khz_db": hand_rejection_db(values, "dd"), "vss_1khz_db": hand_rejection_db(values, "ss")}
    log, clean, figures = run_psrr(tmp_path, model)
    assert clean, f"ngspice failed, see {tmp_path / 'run.log'}"
    for name, expected in hand.items():
        found = figure(figures, name, tmp_path)
        print(f"  {name} = {found:.7g}, by hand {expected:.7g}")
        assert found == pytest.approx(expected, abs=TOLERANCE_DB)

    # Check that the supplies' figures lie far apart, so swapped supplies fail
    assert abs(hand["vdd_1khz_db"] - hand["vss_1khz_db"]) > 10


def test_hand_solution_resolves_finite_gain():
    values = model_values(MODELS / "opamp_psrr.spice")
    infinite_gain = dict(values, gm2=1e30)
    for supply in ("dd", "ss"):
        finite = hand_rejection_db(values, supply)
        ideal = hand_rejection_db(infinite_gain, supply)
        print(f"  v{supply} rejection {finite:.7g} dB with A = 1000, {ideal:.7g} dB with A infinite")
        assert finite - ideal > 5 * TOLERANCE_DB


def test_perfect_vss_rejection_prints_no_vss_figure(tmp_path):
    model = MODELS / "opamp_psrr_vss_blind.spice"
    values = model_values(model)
    hand = hand_rejection_db(values, "dd")
    log, clean, figures = run_psrr(tmp_path, model)
    found = figure(figures, "vdd_1khz_db", tmp_path)
    print(f"  vdd_1khz_db = {found:.7g}, by hand {hand:.7g}")
    assert found == pytest.approx(hand, abs=TOLERANCE_DB)
    assert "vss_1khz_db" not in figures
    assert FAILED.findall(log) == ["vss_1khz_db"]
    assert not clean


def test_undriven_output_prints_no_figure(tmp_path):
    log, clean, figures = run_psrr(tmp_path, MODELS / "opamp_psrr_open.spice")
    assert figures == {}
    assert FAILED.findall(log) == ["vdd_1khz_db", "vss_1khz_db"]
    assert not clean
