# Op-amp input noise bench on test models

import math

import pytest

from tests.conftest import ROOT, figure, run_bench
from tests.test_bench_loop import model_values

DECK = ROOT / "benches" / "noise.sp"
MODELS = ROOT / "tests" / "benches"
FIGURE = "input_nv_per_rthz_1khz"

# Solve by hand at ngspice's default temperature of 27 C
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
FREQUENCY = 1e3

# Hold each density to 1 %
# The models are noiseless apart from their resistors and their loops, where they have one, hold
# 1e5 of gain or more, so the reading should match to the six digits that the bench prints.
TOLERANCE = 0.01


def hand_density(values):
    """Return a noise model's input-referred density at 1 kHz in nV/rtHz.

    This is the resistor's sqrt(4kTR), divided by the gain ahead of it and, where a capacitor
    shunts the resistor, by |1 + j f/fp| with fp = 1/(2 pi R C). An open-loop model adds its
    output resistance divided by the square of its gain, which no loop gain suppresses.
    """
    resistance = values["rnoise"]
    if "gain" in values:
        resistance += values["rout"] / values["gain"] ** 2
    density = math.sqrt(4 * BOLTZMANN * TEMPERATURE * resistance) / values.get("first", 1)
    if "cshunt" in values:
        pole = 1 / (2 * math.pi * values["rnoise"] * values["cshunt"])
        density /= math.sqrt(1 + (FREQUENCY / pole) ** 2)
    return 1e9 * density


def read_density(folder, model):
    """Run the bench on a model and return its printed density with the hand value."""
    folder.mkdir(exist_ok=True)
    log, clean, figures = run_bench(folder, DECK, model)
    assert clean, f"ngspice failed, see {folder / 'run.log'}"
    found = figure(figures, FIGURE, folder)
    hand = hand_density(model_values(model))
    print(f"  {FIGURE} = {found:.6g}, by hand {hand:.6g}")
    return found, hand


# Check a bare resistor, one behind a gain of 10, one shunted to a pole near 1 kHz and one ahead of
# an open-loop gain of 3, whose output density is three times its input density
@pytest.mark.parametrize("name", ["opamp_noise_resistor", "opamp_noise_gain", "opamp_noise_shaped",
                                  "opamp_noise_open"])
def test_density_matches_hand_solution(tmp_path, name):
    print(f"noise bench on {name}.spice")
    found, hand = read_density(tmp_path, MODELS / f"{name}.spice")
    assert found == pytest.approx(hand, rel=TOLERANCE)


def test_densities_scale_as_hand_solution(tmp_path):
    # Compare two models whose densities stand 5 to 1
    # A reading of the noise power would stand 25 to 1, and a constant or a missing gain 1 to 1.
    print("noise bench on opamp_noise_resistor.spice and opamp_noise_gain.spice")
    resistor, resistor_hand = read_density(tmp_path / "resistor", MODELS / "opamp_noise_resistor.spice")
    gain, gain_hand = read_density(tmp_path / "gain", MODELS / "opamp_noise_gain.spice")
    ratio = resistor / gain
    hand = resistor_hand / gain_hand
    print(f"  ratio {ratio:.6g}, by hand {hand:.6g}; a power reading would give {hand ** 2:.6g}")
    assert ratio == pytest.approx(hand, rel=TOLERANCE)
    for wrong in (resistor_hand * 2, resistor_hand / 2, resistor_hand * 1e-9, resistor_hand ** 2):
        assert resistor != pytest.approx(wrong, rel=TOLERANCE)


def test_negative_noise_prints_no_figure(tmp_path):
    model = MODELS / "opamp_noise_negative.spice"
    print(f"noise bench on {model.name}, whose noise power is negative, expecting no figure")
    log, clean, figures = run_bench(tmp_path, DECK, model)
    assert clean, f"ngspice failed, see {tmp_path / 'run.log'}"
    print(f"  printed {FIGURE}: {figures.get(FIGURE)}")
    assert FIGURE not in figures
    assert "is not a positive number, so input_nv_per_rthz_1khz is not printed" in log
