# Two-stage Miller hand procedure

import math
from dataclasses import dataclass


def miller_capacitor(load, ratio=0.22, floor=1.0e-12, step=0.5e-12):
    """Return Cc as a fraction of the load, at least the floor, rounded up to the step."""
    if load <= 0:
        raise ValueError(f"load = {load!r} F: allowed a positive capacitance")
    wanted = max(ratio * load, floor)

    # Round in whole steps, with a small tolerance so that an exact step is not pushed up
    steps = math.ceil(wanted / step - 1e-9)
    return steps * step


def tail_current(slew_rate, miller):
    """Return the tail current I5 that slews Cc at the wanted rate."""
    return slew_rate * miller


def input_transconductance(gbw, miller):
    """Return gm1 that puts the gain-bandwidth product at gbw with Cc."""
    return 2 * math.pi * gbw * miller


def second_pole_needed(gbw, phase_margin):
    """Return the second pole that leaves the wanted phase margin with a cancelled zero."""
    return gbw / math.tan(math.radians(90 - phase_margin))


def second_stage_transconductance(second_pole, load, parasitic_margin=1.2):
    """Return gm6 that places the second pole at gm6/CL, with a margin for parasitics."""
    return 2 * math.pi * second_pole * load * parasitic_margin


def nulling_resistor(second_transconductance, load, miller):
    """Return Rz = (1 + CL/Cc)/gm6, which places the left-half-plane zero on p2."""
    return (1 + load / miller) / second_transconductance


def output_resistance(current, length, lambda_per_um):
    """Return ro of a device of length in um, with lambda falling as 1/L."""
    return length / (lambda_per_um * current)


def stage_gain(transconductance, resistance):
    """Return gm times the parallel of two equal output resistances."""
    return transconductance * resistance / 2


def dominant_pole(input_gm, gain, miller):
    """Return the dominant pole in hertz."""
    return input_gm / (2 * math.pi * gain * miller)


def pole_of(transconductance, capacitance):
    """Return gm/(2 pi C) in hertz, the second pole with CL or the zero with Cc."""
    return transconductance / (2 * math.pi * capacitance)


def resistor_pole(resistor, capacitance):
    """Return the pole of Rz with the parasitic capacitance of the first stage's output."""
    return 1 / (2 * math.pi * resistor * capacitance)


def phase_margin(frequency, lags=(), leads=()):
    """Return 90 degrees less each pole's lag at frequency, plus each zero's lead."""
    lag = sum(math.degrees(math.atan(frequency / pole)) for pole in lags)
    lead = sum(math.degrees(math.atan(frequency / zero)) for zero in leads)
    return 90 - lag + lead


def decibels(gain):
    """Return a voltage gain in dB."""
    return 20 * math.log10(gain)


@dataclass(frozen=True)
class Specification:
    """The lesson's specification and illustrative process, in SI units."""

    gbw: float = 5e6
    load: float = 5e-12
    slew_rate: float = 5e6
    phase_margin: float = 60.0
    supply: float = 1.8
    lambda_per_um: float = 0.04
    input_length: float = 1.0
    output_length: float = 0.5
    output_gm_id: float = 10.0
    mirror_pole: float = 60e6
    first_stage_capacitance: float = 0.25e-12


@dataclass(frozen=True)
class Design:
    """Every quantity of the procedure, in SI units."""

    miller: float
    tail: float
    input_gm: float
    input_gm_id: float
    second_pole_needed: float
    output_gm: float
    output_current: float
    nulling: float
    first_gain: float
    second_gain: float
    gain: float
    gain_db: float
    dominant_pole: float
    gbw_check: float
    second_pole: float
    rhp_zero: float
    margin_without_rz: float
    resistor_pole: float
    margin_with_rz: float
    supply_current: float
    power: float


def design(spec=Specification()):
    """Run the procedure step by step on a specification.

    The steps are those of the lesson Operational amplifier design, section A hand design
    procedure.  Each step is a function of the quantities before it, in SI units (farad,
    ampere, siemens, ohm, hertz, volt per second) and degrees.
    """

    # Compensation, tail current and input pair
    miller = miller_capacitor(spec.load)
    tail = tail_current(spec.slew_rate, miller)
    input_gm = input_transconductance(spec.gbw, miller)
    input_gm_id = input_gm / (tail / 2)

    # Second stage from the phase margin
    needed = second_pole_needed(spec.gbw, spec.phase_margin)
    output_gm = second_stage_transconductance(needed, spec.load)
    output_current = output_gm / spec.output_gm_id
    nulling = nulling_resistor(output_gm, spec.load, miller)

    # Gains from the channel-length modulation of each stage
    first_gain = stage_gain(input_gm, output_resistance(tail / 2, spec.input_length, spec.lambda_per_um))
    second_gain = stage_gain(output_gm, output_resistance(output_current, spec.output_length, spec.lambda_per_um))
    gain = first_gain * second_gain
    pole = dominant_pole(input_gm, gain, miller)

    # Poles, zero and phase margin with and without Rz
    second = pole_of(output_gm, spec.load)
    zero = pole_of(output_gm, miller)
    without_rz = phase_margin(spec.gbw, lags=(second, zero))
    fourth = resistor_pole(nulling, spec.first_stage_capacitance)
    with_rz = phase_margin(spec.gbw, lags=(spec.mirror_pole, fourth))

    return Design(miller=miller, tail=tail, input_gm=input_gm, input_gm_id=input_gm_id,
                  second_pole_needed=needed, output_gm=output_gm, output_current=output_current,
                  nulling=nulling, first_gain=first_gain, second_gain=second_gain, gain=gain,
                  gain_db=decibels(gain), dominant_pole=pole, gbw_check=gain * pole, second_pole=second,
                  rhp_zero=zero, margin_without_rz=without_rz, resistor_pole=fourth, margin_with_rz=with_rz,
                  supply_current=tail + output_current, power=(tail + output_current) * spec.supply)


def report(result, spec=Specification()):
    """Return the procedure's results as the lesson prints them."""
    return [
        f"Cc = {result.miller * 1e12:.1f} pF, I5 = {result.tail * 1e6:.1f} uA, "
        f"gm1 = {result.input_gm * 1e6:.0f} uS (gm/ID = {result.input_gm_id:.1f} /V)",
        f"p2 needed >= {result.second_pole_needed / 1e6:.2f} MHz -> gm6 = {result.output_gm * 1e6:.0f} uS, "
        f"I6 = {result.output_current * 1e6:.0f} uA",
        f"nulling resistor Rz = {result.nulling / 1e3:.1f} kohm",
        f"A1 = {result.first_gain:.0f}, A2 = {result.second_gain:.0f}, A0 = {result.gain:.0f} "
        f"({result.gain_db:.1f} dB)",
        f"dominant pole {result.dominant_pole:.0f} Hz; GBW check {result.gbw_check / 1e6:.2f} MHz",
        f"p2 = {result.second_pole / 1e6:.2f} MHz, RHP zero = {result.rhp_zero / 1e6:.1f} MHz",
        f"phase margin without Rz {result.margin_without_rz:.1f} deg",
        f"with Rz: p2 cancelled; mirror pole {spec.mirror_pole / 1e6:.0f} MHz, "
        f"Rz-C1 pole {result.resistor_pole / 1e6:.1f} MHz -> PM {result.margin_with_rz:.1f} deg",
        f"supply current {result.supply_current * 1e6:.0f} uA, power {result.power * 1e6:.0f} uW",
    ]
