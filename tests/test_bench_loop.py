# Op-amp loop-gain bench

import cmath
import math
import re

import pytest

from tests.conftest import ROOT, figure, run_bench

DECK = ROOT / "benches" / "loop.sp"
MODELS = ROOT / "tests" / "benches"

# Solve by hand with the bench's load on OUT, in F
LOAD = 5e-12

# Match the bench's load line
LOAD_LINE = re.compile(r"^CL out 0 5p$", re.M)


def model_values(model):
    """Return the element values of a test model, from the .param line of its subcircuit."""
    found = re.search(r"^\.param (.+)$", model.read_text(), re.M)
    assert found, f"{model.name} has no .param line"
    return {name: float(value) for name, value in (word.split("=") for word in found.group(1).split())}


def with_load(body, load):
    """Return a copy of a deck with its 5 pF load changed to LOAD, or removed where LOAD is None."""
    changed, count = LOAD_LINE.subn("" if load is None else f"CL out 0 {load}", body)
    assert count == 1, "the deck has no line 'CL out 0 5p'"
    return changed


def loop_gain(values, frequency, load):
    """Return a two-pole model's loop gain in unity feedback at one frequency.

    The first stage drives R1 || C1 and the second stage drives Ro || CL, with Rin across
    them where the model loads its output through INN.
    """
    s = 2j * math.pi * frequency
    first = 1 / (1 / values["r1"] + s * values["c1"])
    output = 1 / (1 / values["ro"] + 1 / values.get("rin", math.inf) + s * load)
    return values["gm1"] * first * values["gm2"] * output


def hand_figures(values, load=LOAD):
    """Solve a two-pole model's three figures from its element values."""
    def gain(frequency):
        return loop_gain(values, frequency, load)

    # Bisect in log frequency for the unity crossing
    low, high = 1.0, 1e9
    assert abs(gain(low)) > 1 > abs(gain(high)), "the hand solution has no crossing in the sweep"
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)

    # Take the principal phase, which is the unwrapped one while two poles stay short of 180 degrees
    return {"dc_gain_db": 20 * math.log10(abs(gain(1.0))),
            "gbw_mhz": abs(gain(1e5)) * 1e5 / 1e6,
            "pm_deg": 180 + math.degrees(cmath.phase(gain(low)))}


def check_figures(folder, model, body=None, load=LOAD):
    """Run the bench on a model and hold its figures to the hand solution at LOAD; return both."""
    log, clean, figures = run_bench(folder, DECK, model, body)
    assert clean, f"ngspice failed, see {folder / 'run.log'}"
    hand = hand_figures(model_values(model), load)
    found = {name: figure(figures, name, folder) for name in hand}
    for name in hand:
        print(f"  {name} = {found[name]:.6g}, by hand {hand[name]:.6g}")
    return found, hand


# Check each figure with a high second pole, a low one and a loaded input
@pytest.mark.parametrize("name", ["opamp_two_pole", "opamp_two_pole_low_pole", "opamp_two_pole_loaded_input"])
def test_figures_match_hand_solution(tmp_path, name):
    print(f"loop bench on {name}.spice")
    found, hand = check_figures(tmp_path, MODELS / f"{name}.spice")
    assert found["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], rel=0.01)
    assert found["gbw_mhz"] == pytest.approx(hand["gbw_mhz"], rel=0.01)
    assert found["pm_deg"] == pytest.approx(hand["pm_deg"], abs=1)


def test_lower_second_pole_lowers_margin(tmp_path):
    print("loop bench on opamp_two_pole.spice and opamp_two_pole_low_pole.spice")
    (tmp_path / "high").mkdir()
    (tmp_path / "low").mkdir()
    high, _ = check_figures(tmp_path / "high", MODELS / "opamp_two_pole.spice")
    low, hand = check_figures(tmp_path / "low", MODELS / "opamp_two_pole_low_pole.spice")
    assert low["pm_deg"] < high["pm_deg"] - 20
    assert low["pm_deg"] == pytest.approx(hand["pm_deg"], abs=1)


# Change the bench's load, which sets the model's second pole
@pytest.mark.parametrize("load, farads", [("10p", 10e-12), (None, 0.0)], ids=["10p", "removed"])
def test_load_sets_margin(tmp_path, load, farads):
    model = MODELS / "opamp_two_pole.spice"
    print(f"loop bench on {model.name} with CL {load or 'removed'}")
    body = with_load(DECK.read_text(), load)
    found, hand = check_figures(tmp_path, model, body, farads)
    nominal = hand_figures(model_values(model))
    print(f"  pm_deg by hand with 5 pF = {nominal['pm_deg']:.6g}")
    assert found["pm_deg"] == pytest.approx(hand["pm_deg"], abs=1)
    assert abs(found["pm_deg"] - nominal["pm_deg"]) > 5


def test_no_crossing_prints_no_margin(tmp_path):
    model = MODELS / "opamp_two_pole_wide.spice"
    print(f"loop bench on {model.name}, whose loop gain stays above 1")
    log, clean, figures = run_bench(tmp_path, DECK, model)
    print(f"  figures printed: {', '.join(f'{name} = {values[0]}' for name, values in figures.items())}")
    assert "pm_deg" not in figures
    assert re.search(r"^\s*meas ac pm_deg .* failed!", log, re.M), f"no failed measure of pm_deg in {tmp_path / 'run.log'}"
    assert not clean
