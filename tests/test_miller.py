# Reference hand procedure

import math

import pytest

from gusla.sizing import miller

# Type in the results that the lesson Operational amplifier design prints under its
# section A hand design procedure
PRINTED = [
    "Cc = 1.5 pF, I5 = 7.5 uA, gm1 = 47 uS (gm/ID = 12.6 /V)",
    "p2 needed >= 8.66 MHz -> gm6 = 326 uS, I6 = 33 uA",
    "nulling resistor Rz = 13.3 kohm",
    "A1 = 157, A2 = 62, A0 = 9817 (79.8 dB)",
    "dominant pole 509 Hz; GBW check 5.00 MHz",
    "p2 = 10.39 MHz, RHP zero = 34.6 MHz",
    "phase margin without Rz 56.1 deg",
    "with Rz: p2 cancelled; mirror pole 60 MHz, Rz-C1 pole 48.0 MHz -> PM 79.3 deg",
    "supply current 40 uA, power 72 uW",
]


@pytest.fixture(scope="module")
def reference():
    return miller.design()


def test_each_printed_line(reference):
    lines = miller.report(reference)
    for number, (ours, printed) in enumerate(zip(lines, PRINTED), 1):
        print(f"line {number}: {ours}")
        assert ours == printed
    assert len(lines) == len(PRINTED)


def test_each_printed_value(reference):
    checks = [
        ("Cc", reference.miller * 1e12, "{:.1f}", "1.5"),
        ("I5", reference.tail * 1e6, "{:.1f}", "7.5"),
        ("gm1", reference.input_gm * 1e6, "{:.0f}", "47"),
        ("gm6", reference.output_gm * 1e6, "{:.0f}", "326"),
        ("Rz", reference.nulling / 1e3, "{:.1f}", "13.3"),
        ("gain", reference.gain_db, "{:.1f}", "79.8"),
        ("p2 needed", reference.second_pole_needed / 1e6, "{:.2f}", "8.66"),
        ("I6", reference.output_current * 1e6, "{:.0f}", "33"),
        ("dominant pole", reference.dominant_pole, "{:.0f}", "509"),
        ("p2", reference.second_pole / 1e6, "{:.2f}", "10.39"),
        ("RHP zero", reference.rhp_zero / 1e6, "{:.1f}", "34.6"),
        ("margin without Rz", reference.margin_without_rz, "{:.1f}", "56.1"),
        ("margin with Rz", reference.margin_with_rz, "{:.1f}", "79.3"),
        ("supply current", reference.supply_current * 1e6, "{:.0f}", "40"),
    ]
    for name, value, form, printed in checks:
        print(f"{name}: {form.format(value)} against the printed {printed}")
        assert form.format(value) == printed


def test_capacitor_rounds_up_to_the_step():
    print("checking the rounding of Cc")
    assert miller.miller_capacitor(5e-12) == pytest.approx(1.5e-12)
    assert miller.miller_capacitor(5e-12, ratio=0.2) == pytest.approx(1.0e-12)

    # Step just past a whole step
    assert miller.miller_capacitor(5.01e-12, ratio=0.2) == pytest.approx(1.5e-12)
    assert miller.miller_capacitor(1e-12) == pytest.approx(1.0e-12)


def test_capacitor_refuses_a_bad_load():
    for load in (0, -5e-12):
        print(f"refusing load {load}")
        with pytest.raises(ValueError, match="load"):
            miller.miller_capacitor(load)


def test_phase_margin_sense():
    print("checking that a pole lags and a zero leads")
    assert miller.phase_margin(1e6, lags=(1e6,)) == pytest.approx(45)
    assert miller.phase_margin(1e6, lags=(1e6,), leads=(1e6,)) == pytest.approx(90)

    # Check the second pole for 60 degrees by hand
    assert miller.second_pole_needed(5e6, 60) == pytest.approx(5e6 * math.sqrt(3))
