# Op-amp offset bench on test models

import re

import pytest

from tests.conftest import ROOT, figure, run_bench
from tests.test_bench_loop import model_values

DECK = ROOT / "benches" / "offset.sp"
MODELS = ROOT / "tests" / "benches"
VDD = 3.3

# Hold the offset to 0.1 uV
# The models are linear, so ngspice solves them exactly, and print gives ten digits. The
# finite-gain terms are 3 uV and 1.7 uV, while a sign flip, a factor of 2 or a mV/V slip is
# millivolts or more.
TOLERANCE_MV = 1e-4

# Set the bench's lower limit on how far the output follows INP; the upper one is 2 - LIMIT
LIMIT = 0.99

# Match the bench's load line and its note on a follower that fails
LOAD_LINE = re.compile(r"^CL out 0 5p$", re.M)
NOT_FOLLOWING = "offset: the output does not follow INP within 1 %, so vos_mv is not printed"


def two_stage_gain(values, load=None):
    """Return the DC gain of a two-stage offset model, with its output resistance in parallel with LOAD."""
    output = values["ro"] if load is None else values["ro"] * load / (values["ro"] + load)
    return values["gm1"] * values["r1"] * values["gm2"] * output


def hand_offset_mv(values):
    """Return V(out) - V(inp) in mV of a two-stage model in unity gain, Vos A/(1 + A)."""
    gain = two_stage_gain(values)
    return 1e3 * values["offset"] * gain / (1 + gain)


def run_offset(folder, model, body=None):
    """Run the bench on a model and return its log, its status and its figures."""
    print(f"offset bench on {model.name}")
    log, clean, figures = run_bench(folder, DECK, model, body)
    for line in log.splitlines():
        if line.startswith("offset:") or line.startswith("vos_mv"):
            print(f"  {line}")
    return log, clean, figures


def measured_offset(folder, model, body=None):
    """Run the bench on a model that must print vos_mv, and return it."""
    log, clean, figures = run_offset(folder, model, body)
    assert clean, f"ngspice failed, see {folder / 'run.log'}"
    return figure(figures, "vos_mv", folder)


# Check both signs with unequal magnitudes
@pytest.mark.parametrize("name", ["opamp_offset_positive", "opamp_offset_negative"])
def test_offset_keeps_sign_and_magnitude(tmp_path, name):
    model = MODELS / f"{name}.spice"
    values = model_values(model)
    hand = hand_offset_mv(values)
    found = measured_offset(tmp_path, model)
    print(f"  vos_mv = {found:.10g}, by hand {hand:.10g} (built-in {1e3 * values['offset']:g} mV)")
    assert found == pytest.approx(hand, abs=TOLERANCE_MV)

    # Check that the finite-gain term is resolved
    assert abs(found - 1e3 * values["offset"]) > 10 * TOLERANCE_MV


def test_resistive_load_on_out_moves_offset(tmp_path):
    model = MODELS / "opamp_offset_positive.spice"
    values = model_values(model)
    body, count = LOAD_LINE.subn("CL out 0 5p\nRload out 0 1k", DECK.read_text())
    assert count == 1, "the deck has no line 'CL out 0 5p'"

    # Solve the model's output stage into 1 kOhm to ground by hand
    # The output stage sources gm2 V(first) about the middle through ro, and Rload pulls OUT to
    # ground, so with R = ro || Rload and A' = gm1 r1 gm2 R,
    # V(out) - middle = (A' Vos + middle (R/ro - 1))/(1 + A').
    load = 1e3
    middle = VDD / 2
    parallel = values["ro"] * load / (values["ro"] + load)
    gain = two_stage_gain(values, load)
    hand = 1e3 * (gain * values["offset"] + middle * (parallel / values["ro"] - 1)) / (1 + gain)
    found = measured_offset(tmp_path, model, body)
    print(f"  vos_mv with 1 kOhm on OUT = {found:.10g}, by hand {hand:.10g}, unloaded {hand_offset_mv(values):.10g}")
    assert found == pytest.approx(hand, abs=TOLERANCE_MV)
    assert abs(found - hand_offset_mv(values)) > 1


def test_gain_just_inside_limit_prints_offset(tmp_path):
    model = MODELS / "opamp_offset_gain_105.spice"
    values = model_values(model)
    gain = two_stage_gain(values)
    hand = hand_offset_mv(values)
    print(f"  gain {gain:g}, follows INP by {gain / (1 + gain):.5f} by hand")
    assert LIMIT < gain / (1 + gain) < LIMIT + 0.001
    found = measured_offset(tmp_path, model)
    print(f"  vos_mv = {found:.10g}, by hand {hand:.10g}")
    assert found == pytest.approx(hand, abs=TOLERANCE_MV)


def test_follower_just_inside_upper_limit_prints_offset(tmp_path):
    model = MODELS / "opamp_offset_follower_inside.spice"
    values = model_values(model)
    hand = 1e3 * values["offset"]
    print(f"  follows INP by {values['follow']:g}")
    assert 2 - LIMIT - 0.001 < values["follow"] < 2 - LIMIT
    found = measured_offset(tmp_path, model)
    print(f"  vos_mv = {found:.10g}, by hand {hand:.10g}")
    assert found == pytest.approx(hand, abs=TOLERANCE_MV)


def test_gain_just_past_limit_prints_no_offset(tmp_path):
    model = MODELS / "opamp_offset_gain_95.spice"
    gain = two_stage_gain(model_values(model))
    print(f"  gain {gain:g}, follows INP by {gain / (1 + gain):.5f} by hand")
    assert LIMIT - 0.001 < gain / (1 + gain) < LIMIT
    log, clean, figures = run_offset(tmp_path, model)
    assert "vos_mv" not in figures
    assert NOT_FOLLOWING in log, f"no note of the failed follower in {tmp_path / 'run.log'}"


def test_follower_just_past_upper_limit_prints_no_offset(tmp_path):
    model = MODELS / "opamp_offset_follower_high.spice"
    values = model_values(model)
    print(f"  follows INP by {values['follow']:g}")
    assert 2 - LIMIT < values["follow"] < 2 - LIMIT + 0.001
    log, clean, figures = run_offset(tmp_path, model)
    assert "vos_mv" not in figures
    assert NOT_FOLLOWING in log, f"no note of the failed follower in {tmp_path / 'run.log'}"


# Check a dead output held at the middle, which would read as no offset, and an undriven one
@pytest.mark.parametrize("name", ["opamp_offset_dead", "opamp_offset_open"])
def test_dead_output_prints_no_offset(tmp_path, name):
    log, clean, figures = run_offset(tmp_path, MODELS / f"{name}.spice")
    assert "vos_mv" not in figures
    assert NOT_FOLLOWING in log, f"no note of the failed follower in {tmp_path / 'run.log'}"
