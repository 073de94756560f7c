# Op-amp power-up bench on test models

import math
import re

import pytest

from tests.conftest import ROOT, printed_figures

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
    "operating_point": "the operating point is more than 0.2 V from a live gain of 30, so settle_us is not printed",
    "end": "the output ends outside the 20 mV band, so settle_us is not printed",
}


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
    ("opamp_dead_rail.spice", "operating_point"),
    ("opamp_dead_open.spice", "operating_point"),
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
