# Op-amp swing bench on test models

import math
import re

import pytest

from tests.conftest import ROOT, printed_figures

BENCH = ROOT / "benches" / "swing.sp"
MODELS = ROOT / "tests" / "benches"
VDD = 3.3

# Match the offset found in unity gain
OFFSET = re.compile(r"^swing: offset (\S+) mV in unity gain$", re.M)

# Set the laws of the test models, as their files give them
GAIN = 1e4
OFFSET_V = 3e-3
MIDDLE = 1.65
HIGH_RANGE = 1.5
LOW_RANGE = 1.45
CLIP_HIGH_MARGIN = 0.15
CLIP_LOW_MARGIN = 0.2

# Allow 1 mV on each margin
# The bench's points lie 6.7 uV apart, under 7 mV of output where the gain is 60 dB, and its slope
# from neighbouring points puts the tanh law's level there within about 0.1 mV. On the hard clip
# the slope falls from 1e4 to 0 within one point, so the bench reads the clip level itself.
TOLERANCE = 1e-3


def smooth_margins():
    """Return the low and high margins of the tanh law by hand.

    Above the middle the output is MIDDLE + H tanh(u/H) with u = GAIN (vd - offset), so its
    slope is GAIN sech^2(u/H). That falls to 1000 where tanh^2 = 1 - 1000/GAIN, at the output
    level MIDDLE + H sqrt(1 - 1000/GAIN), and likewise below the middle with L.
    """
    reach = math.sqrt(1 - 1000 / GAIN)
    return MIDDLE - LOW_RANGE * reach, VDD - MIDDLE - HIGH_RANGE * reach


def read_offset(log):
    """Return the offset in mV that the bench found in unity gain."""
    found = OFFSET.search(log)
    assert found, "the bench printed no offset"
    return float(found.group(1))


def test_smooth_law_margins(tmp_path):
    low, high = smooth_margins()
    print(f"running the swing bench on a tanh law with a 3 mV offset, expecting low {low:.4f} V "
          f"and high {high:.4f} V by hand")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / "opamp_swing_smooth.spice")
    offset = read_offset(log)
    print(f"  offset {offset:.4f} mV, by hand {1e3 * OFFSET_V * GAIN / (1 + GAIN):.4f} mV")
    print(f"  low_margin_v = {figures.get('low_margin_v')}, high_margin_v = {figures.get('high_margin_v')}")
    assert offset == pytest.approx(1e3 * OFFSET_V * GAIN / (1 + GAIN), abs=1e-3)
    assert figures["low_margin_v"] == pytest.approx(low, abs=TOLERANCE)
    assert figures["high_margin_v"] == pytest.approx(high, abs=TOLERANCE)

    # Check that the 60 dB points stand clear of the clip levels
    print(f"  the clip levels lie {CLIP_LOW_MARGIN} V and {CLIP_HIGH_MARGIN} V from the rails")
    assert abs(low - CLIP_LOW_MARGIN) > 50 * TOLERANCE
    assert abs(high - CLIP_HIGH_MARGIN) > 50 * TOLERANCE


def test_hard_clip_margins_are_the_clip_levels(tmp_path):
    print(f"running the swing bench on a hard clip at the same levels, expecting low {CLIP_LOW_MARGIN} V "
          f"and high {CLIP_HIGH_MARGIN} V")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / "opamp_swing_clip.spice")
    low, high = smooth_margins()
    print(f"  low_margin_v = {figures.get('low_margin_v')}, high_margin_v = {figures.get('high_margin_v')}, "
          f"against {low:.4f} V and {high:.4f} V for the tanh law")
    assert figures["low_margin_v"] == pytest.approx(CLIP_LOW_MARGIN, abs=TOLERANCE)
    assert figures["high_margin_v"] == pytest.approx(CLIP_HIGH_MARGIN, abs=TOLERANCE)


def test_gain_that_never_falls_prints_no_high_margin(tmp_path):
    low, _ = smooth_margins()
    print(f"running the swing bench on a law with no limit above the middle, expecting low {low:.4f} V "
          "and no high_margin_v")
    log, figures = printed_figures(tmp_path, BENCH, MODELS / "opamp_swing_unbounded.spice")
    print(f"  figures {figures}")
    assert figures["low_margin_v"] == pytest.approx(low, abs=TOLERANCE)
    assert "high_margin_v" not in figures
    assert "the gain does not fall through 60 dB in the sweep, so high_margin_v is not printed" in log
