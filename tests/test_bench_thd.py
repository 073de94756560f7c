# Op-amp distortion bench on test models

import cmath
import math
import re

import pytest

from tests.conftest import ROOT, figure, run_bench
from tests.test_bench_loop import model_values

DECK = ROOT / "benches" / "thd.sp"
MODELS = ROOT / "tests" / "benches"
FIGURE = "thd_db"

# Set the bench's drive and load, as its deck gives them
AMPLITUDE = 1 / 30
FREQUENCY = 1e3
FEEDBACK = 58e3
REFERENCE = 2e3
LOAD = 5e-12

# Hold each distortion to 0.5 dB and the fundamental to 0.1 %
# The polynomial models are memoryless and their 100 Ohm output resistance scales every harmonic
# alike, so the bench's Fourier analysis should read them to well within both.
TOLERANCE_DB = 0.5
FUNDAMENTAL_TOLERANCE = 1e-3

# Require a linear model to read below -90 dB
FLOOR_DB = -90

# Match the fundamental that the bench reports and the model's .param line
FUNDAMENTAL = re.compile(r"^thd: fundamental (\S+) V at OUT$", re.M)
PARAMETERS = re.compile(r"^\.param .+$", re.M)


def harmonics(values):
    """Return the amplitudes of harmonics 1, 2, 3 and 5 of a polynomial law by hand.

    For x = A sin(wt), sin^2 = (1 - cos 2wt)/2, sin^3 = (3 sin wt - sin 3wt)/4 and
    sin^5 = (10 sin wt - 5 sin 3wt + sin 5wt)/16. The terms a2, a3 and a5 are zero where the
    model has none.
    """
    a1, a2, a3, a5 = (values.get(name, 0.0) for name in ("a1", "a2", "a3", "a5"))
    amplitude = AMPLITUDE
    return {1: abs(a1 * amplitude + 3 * a3 * amplitude ** 3 / 4 + 10 * a5 * amplitude ** 5 / 16),
            2: abs(a2 * amplitude ** 2 / 2),
            3: abs(a3 * amplitude ** 3 / 4 + 5 * a5 * amplitude ** 5 / 16),
            5: abs(a5 * amplitude ** 5 / 16)}


def hand_thd_db(values):
    """Return a polynomial model's distortion in dB, harmonics 2 to 9 against the fundamental."""
    found = harmonics(values)
    power = found[2] ** 2 + found[3] ** 2 + found[5] ** 2
    return 10 * math.log10(power) - 20 * math.log10(found[1])


def output_divider(resistance):
    """Return the fraction of a model's drive that reaches OUT through its output resistance.

    OUT carries the feedback network to the reference, an AC ground, and the load capacitor.
    """
    admittance = 1 / (FEEDBACK + REFERENCE) + 2j * math.pi * FREQUENCY * LOAD
    return 1 / (1 + resistance * admittance)


def hand_fundamental(values):
    """Return a polynomial model's fundamental at OUT, after its 100 Ohm output resistance."""
    return harmonics(values)[1] * abs(output_divider(100))


def linear_fundamental(values):
    """Return the linear op-amp model's fundamental at OUT in the bench's loop of gain 30.

    The model's open-loop gain is gm1 (r1 || c1) gain2 times its output divider, and the
    network feeds back REFERENCE / (FEEDBACK + REFERENCE) of OUT.
    """
    s = 2j * math.pi * FREQUENCY
    first = 1 / (1 / values["r1"] + s * values["c1"])
    open_loop = values["gm1"] * first * values["gain2"] * output_divider(values["ro"])
    feedback = REFERENCE / (FEEDBACK + REFERENCE)
    return AMPLITUDE * abs(open_loop / (1 + feedback * open_loop))


def with_values(folder, model, **changes):
    """Write a copy of a model into the folder with some of its .param values changed."""
    values = model_values(model)
    values.update(changes)
    line = ".param " + " ".join(f"{name}={value!r}" for name, value in values.items())
    text, count = PARAMETERS.subn(line, model.read_text(), count=1)
    assert count == 1, f"{model.name} has no .param line"
    copy = folder / f"{model.stem}_changed.spice"
    copy.write_text(text)
    return copy


def run_thd(folder, model):
    """Run the bench on a model and return its log, its figures and the fundamental it reported."""
    folder.mkdir(exist_ok=True)
    log, clean, figures = run_bench(folder, DECK, model)
    assert clean, f"ngspice failed, see {folder / 'run.log'}"
    reported = FUNDAMENTAL.search(log)
    assert reported, f"the bench reported no fundamental, see {folder / 'run.log'}"
    return log, figures, float(reported.group(1))


def read_thd(folder, model):
    """Run the bench on a polynomial model and return its distortion with the hand value."""
    _, figures, fundamental = run_thd(folder, model)
    values = model_values(model)
    found = figure(figures, FIGURE, folder)
    hand = hand_thd_db(values)
    print(f"  {FIGURE} = {found:.6g}, by hand {hand:.6g}; fundamental {fundamental:.6g} V, "
          f"by hand {hand_fundamental(values):.6g} V")
    assert fundamental == pytest.approx(hand_fundamental(values), rel=FUNDAMENTAL_TOLERANCE)
    return found, hand


# Check a cubic law, one ten times stronger, and one with second, third and fifth harmonics
@pytest.mark.parametrize("name", ["opamp_thd_cubic", "opamp_thd_cubic_strong", "opamp_thd_mixed"])
def test_thd_matches_hand_solution(tmp_path, name):
    print(f"thd bench on {name}.spice")
    found, hand = read_thd(tmp_path, MODELS / f"{name}.spice")
    assert found == pytest.approx(hand, abs=TOLERANCE_DB)


def test_tenfold_cubic_reads_20_db_more(tmp_path):
    print("thd bench on opamp_thd_cubic.spice and opamp_thd_cubic_strong.spice")
    weak, weak_hand = read_thd(tmp_path / "weak", MODELS / "opamp_thd_cubic.spice")
    strong, strong_hand = read_thd(tmp_path / "strong", MODELS / "opamp_thd_cubic_strong.spice")
    print(f"  rise {strong - weak:.4g} dB, by hand {strong_hand - weak_hand:.4g} dB")
    assert strong - weak == pytest.approx(strong_hand - weak_hand, abs=TOLERANCE_DB)


def test_linear_model_reads_below_floor(tmp_path):
    model = MODELS / "opamp_thd_linear.spice"
    values = model_values(model)
    hand = linear_fundamental(values)
    print(f"thd bench on {model.name}, expecting below {FLOOR_DB} dB and a fundamental of {hand:.6g} V")
    _, figures, fundamental = run_thd(tmp_path, model)
    found = figure(figures, FIGURE, tmp_path)
    print(f"  {FIGURE} = {found:.6g}; fundamental {fundamental:.6g} V")
    assert found < FLOOR_DB
    assert fundamental == pytest.approx(hand, rel=FUNDAMENTAL_TOLERANCE)


# Move the cubic model's fundamental to just inside and just outside 0.9 V and 1.1 V
@pytest.mark.parametrize("a1, printed", [(27.0, True), (26.9, False), (32.9, True), (33.0, False)])
def test_fundamental_window(tmp_path, a1, printed):
    model = with_values(tmp_path, MODELS / "opamp_thd_cubic.spice", a1=a1)
    values = model_values(model)
    hand = hand_fundamental(values)
    print(f"thd bench on the cubic model with a1 = {a1}, a fundamental of {hand:.5g} V by hand, "
          f"expecting thd_db {'printed' if printed else 'not printed'}")
    log, figures, fundamental = run_thd(tmp_path, model)
    print(f"  fundamental {fundamental:.6g} V, {FIGURE} printed {figures.get(FIGURE)}")
    assert fundamental == pytest.approx(hand, rel=FUNDAMENTAL_TOLERANCE)
    if printed:
        assert figure(figures, FIGURE, tmp_path) == pytest.approx(hand_thd_db(values), abs=TOLERANCE_DB)
    else:
        assert FIGURE not in figures
        assert "so thd_db is not printed" in log


def test_dead_output_prints_no_figure(tmp_path):
    model = with_values(tmp_path, MODELS / "opamp_thd_cubic.spice", a1=0.0, a3=0.0)
    print("thd bench on the cubic model with a1 = a3 = 0, whose output stays at half the supply")
    log, figures, fundamental = run_thd(tmp_path, model)
    print(f"  fundamental {fundamental:.6g} V, {FIGURE} printed {figures.get(FIGURE)}")
    assert FIGURE not in figures
    assert "so thd_db is not printed" in log
