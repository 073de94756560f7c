# Op-amp slew-rate bench

import pytest

from tests.conftest import ROOT, figure, run_bench
from tests.test_bench_loop import model_values, with_load

DECK = ROOT / "benches" / "step.sp"
MODELS = ROOT / "tests" / "benches"

# Solve by hand with the bench's load on OUT, in F
LOAD = 5e-12

# Hold each slew rate to 0.5 %. The clamped model ramps at exactly I/C between 20 and 80 %,
# its 1 G output resistance leaks 1.6 nA against 40 uA, and its 10 mS stage leaves the clamp
# 4 to 6 mV from the end, past 80 %, so only the interpolation at the 2 ns step remains.
TOLERANCE = 0.005


def check_slews(folder, model, body=None, load=LOAD):
    """Run the bench on a slew model and return its slews and the hand values I_up/C and I_down/C."""
    log, clean, figures = run_bench(folder, DECK, model, body)
    assert clean, f"ngspice failed, see {folder / 'run.log'}"
    values = model_values(model)
    hand = {"slew_rise_v_per_us": values["iup"] / load / 1e6, "slew_fall_v_per_us": values["idown"] / load / 1e6}
    found = {name: figure(figures, name, folder) for name in hand}
    for name in hand:
        print(f"  {name} = {found[name]:.6g}, by hand {hand[name]:.6g}")
    return found, hand


# Check both edges on models that rise faster and fall faster
@pytest.mark.parametrize("name", ["opamp_slew", "opamp_slew_fast_fall"])
def test_slews_match_hand_solution(tmp_path, name):
    print(f"step bench on {name}.spice")
    found, hand = check_slews(tmp_path, MODELS / f"{name}.spice")
    for figure_name in hand:
        assert found[figure_name] == pytest.approx(hand[figure_name], rel=TOLERANCE)


def test_load_sets_slews(tmp_path):
    model = MODELS / "opamp_slew.spice"
    print(f"step bench on {model.name} with CL 10p")
    found, hand = check_slews(tmp_path, model, with_load(DECK.read_text(), "10p"), 10e-12)
    values = model_values(model)
    for figure_name, current in (("slew_rise_v_per_us", values["iup"]), ("slew_fall_v_per_us", values["idown"])):
        nominal = current / LOAD / 1e6
        print(f"  {figure_name} by hand with 5 pF = {nominal:.6g}")
        assert found[figure_name] == pytest.approx(hand[figure_name], rel=TOLERANCE)
        assert found[figure_name] != pytest.approx(nominal, rel=0.1)
