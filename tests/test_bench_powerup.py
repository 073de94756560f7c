# Op-amp power-up bench on test models

import math
import re

import pytest

from tests.conftest import ROOT, printed_figures, run_bench

BENCH = ROOT / "benches" / "powerup.sp"
MODELS = ROOT / "tests" / "benches"
VDD = 3.3
RAMPS = {"1u": 1e-6, "100u": 100e-6}

# Set the band and the loop gain of the bench
BAND = 0.02
GAIN = 30

# Allow 0.5 % on a settle time
# The bench's steps of at most 20 ns hold the integration error on the 0.3 us time constant of
# opamp_settle_fast.spice under 0.1 %.
TOLERANCE = 5e-3

# Name the bench's reasons for printing no settle time
REASONS = {
    "gain": "the output moves outside 0.54 V to 0.66 V between the operating points, so settle_us is not printed",
    "end": "the output ends outside the 20 mV band, so settle_us is not printed",
}

# Match the bench's line of its two operating points
OPERATING_POINTS = re.compile(r"^powerup: operating points (\S+) V and (\S+) V, so the output moves (\S+) V, ", re.M)


def operating_points(log):
    """Return the two operating points and the move between them that the bench printed."""
    found = OPERATING_POINTS.findall(log)
    assert len(found) == 1, f"the bench printed its operating points {len(found)} times"
    return tuple(float(value) for value in found[0])


def settle_by_hand(time_constant, ramp):
    """Return the settle time in us of an integrator model in the gain of 30.

    The loop follows its operating point, the reference plus 0.6 V, with the time constant.
    The ideal integrator works with no supply, so the transient's initial operating point at 0 V
    of supply already puts the output at 0.6 V, where the integrator's input is zero. As the
    reference ramps at k = (VDD/2)/ramp, the output lags by k tau (1 - exp(-t/tau)), and after the
    ramp that lag decays with tau. A lag already inside the band when the ramp ends gives 0.
    """
    lag = VDD / 2 / ramp * time_constant * (1 - math.exp(-ramp / time_constant))
    if lag <= BAND:
        return 0.0
    return 1e6 * time_constant * math.log(lag / BAND)


def late_settle_by_hand(ramp):
    """Return the settle time in us of opamp_settle_late.spice, which is disturbed from 220 us to 250 us.

    Its 10 uA pulse rises and falls in 10 ns, so it holds full from 220.01 us to 250.01 us and is
    taken to end halfway down its fall, at 250.015 us. It moves the output 30 x 10 uA / 1 mS =
    0.3 V, all but exp(-10) of that in its 30 us, and the output then settles back with 3 us.
    """
    time_constant = 3e-6
    excursion = GAIN * 10e-6 / 1e-3 * (1 - math.exp(-30e-6 / time_constant))
    return 1e6 * (250.015e-6 - ramp + time_constant * math.log(excursion / BAND))


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("model, time_constant", [("opamp_settle.spice", 3e-6), ("opamp_settle_fast.spice", 0.3e-6)])
def test_first_order_settling(tmp_path, model, time_constant, ramp):
    expected = settle_by_hand(time_constant, RAMPS[ramp])
    print(f"running the power-up bench on {model} ({time_constant * 1e6:g} us) with a {ramp} ramp, "
          f"expecting {expected:.4f} us by hand")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / model, {"ramp": ramp})
    print(f"  settle_us = {figures.get('settle_us')}")
    if expected == 0:
        assert figures["settle_us"] == 0
    else:
        assert figures["settle_us"] == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("ramp", RAMPS)
def test_late_excursion_is_seen(tmp_path, ramp):
    expected = late_settle_by_hand(RAMPS[ramp])
    print(f"running the power-up bench on a model disturbed from 220 us to 250 us with a {ramp} ramp, "
          f"expecting {expected:.3f} us by hand")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / "opamp_settle_late.spice", {"ramp": ramp})
    print(f"  settle_us = {figures.get('settle_us')}")
    assert figures["settle_us"] == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("model, reason", [
    ("opamp_dead_rail.spice", "gain"),
    ("opamp_dead_open.spice", "gain"),
    ("opamp_dead_buffer.spice", "gain"),
    ("opamp_dead_latch.spice", "end"),
    ("opamp_dead_still.spice", "end"),
])
def test_dead_amplifier_prints_no_settle_time(tmp_path, model, reason, ramp):
    print(f"running the power-up bench on {model} with a {ramp} ramp, "
          f"expecting the bench to say that {REASONS[reason]}")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / model, {"ramp": ramp})
    for line in re.findall(r"^powerup: .*$", log, re.M):
        print(f"  {line}")
    print(f"  figures {figures}")
    assert "settle_us" not in figures
    assert f"powerup: {REASONS[reason]}" in log


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("model, offset", [
    ("opamp_saturating_offset_positive.spice", 9e-3),
    ("opamp_saturating_offset_negative.spice", -9e-3),
])
def test_offset_within_the_swing_is_live(tmp_path, model, offset, ramp):
    expected = VDD / 2 + GAIN * (0.02 + offset)
    print(f"running the power-up bench on {model} ({offset * 1e3:+g} mV) with a {ramp} ramp, "
          f"expecting a first operating point near {expected:.3f} V and a settle time")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / model, {"ramp": ramp})
    first, second, move = operating_points(log)
    print(f"  operating points {first} V and {second} V, a move of {move} V, settle_us = {figures.get('settle_us')}")

    # Check that the model's offset puts its first point more than 0.2 V from the gain of 30's value
    assert first == pytest.approx(expected, abs=0.01)
    assert abs(first - (VDD / 2 + 0.6)) > 0.2
    assert "settle_us" in figures


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("model, move, live", [
    ("opamp_inp_weight_0p899.spice", 0.5394, False),
    ("opamp_inp_weight_0p901.spice", 0.5406, True),
    ("opamp_inp_weight_1p099.spice", 0.6594, True),
    ("opamp_inp_weight_1p101.spice", 0.6606, False),
])
def test_move_limits(tmp_path, model, move, live, ramp):
    expected = settle_by_hand(3e-6, RAMPS[ramp])
    verdict = f"a settle time of {expected:.4f} us by hand" if live else f"the bench to say that {REASONS['gain']}"
    print(f"running the power-up bench on {model} (a move of {move} V) with a {ramp} ramp, expecting {verdict}")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / model, {"ramp": ramp})
    first, second, printed_move = operating_points(log)
    print(f"  operating points {first} V and {second} V, a move of {printed_move} V, "
          f"settle_us = {figures.get('settle_us')}")
    assert printed_move == pytest.approx(move, abs=1e-6)
    if live:
        assert figures["settle_us"] == pytest.approx(expected, rel=TOLERANCE)
    else:
        assert "settle_us" not in figures
        assert f"powerup: {REASONS['gain']}" in log


@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("model, offset", [
    ("opamp_saturating.spice", 0),
    ("opamp_saturating_offset_positive.spice", 9e-3),
    ("opamp_saturating_offset_negative.spice", -9e-3),
])
def test_live_at_the_low_supply(tmp_path, model, offset, ramp):
    vdd = 3.0
    expected = vdd / 2 + GAIN * (0.02 + offset)
    print(f"running the power-up bench on {model} at {vdd} V with a {ramp} ramp, "
          f"expecting a first operating point near {expected:.3f} V and a settle time")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / model, {"ramp": ramp, "vdd": vdd})
    first, second, move = operating_points(log)
    print(f"  operating points {first} V and {second} V, a move of {move} V, settle_us = {figures.get('settle_us')}")

    # Check that the supply is 3.0 V, from the operating point
    assert first == pytest.approx(expected, abs=0.01)

    # Check that both points stay within 0.9 V of half the supply
    assert abs(first - vdd / 2) < 0.9 and abs(second - vdd / 2) < 0.9
    assert "settle_us" in figures


@pytest.mark.parametrize("ramp", RAMPS)
def test_unsolvable_model_voids_the_run(tmp_path, ramp):
    print(f"running the power-up bench on opamp_unsolvable.spice with a {ramp} ramp, expecting a void run")
    log, clean, figures = run_bench(tmp_path, BENCH, MODELS / "opamp_unsolvable.spice", parameters={"ramp": ramp})
    print(f"  clean {clean}, figures {figures}")
    assert not clean
    assert "settle_us" not in figures
