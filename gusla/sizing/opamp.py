# Op-amp sizing on the gm/ID tables

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from gusla.sizing import kit, miller
from gusla.sizing.gmid import table
from gusla.sizing.offset import Group, budget, coefficient

# Read the specification from the locked limits
LIMITS = Path("signoff/opamp.limits.toml")
CROSSINGS = Path("signoff/opamp_crossings.limits.toml")

# Name the binding rows that a limits file must hold, and the bounds that the sizing reads
BINDING_ROWS = ("dc_gain", "gbw", "gbw_ceiling", "phase_margin", "slew_rise", "slew_fall", "supply_current")
SIZING_BOUNDS = (("gbw", "min"), ("gbw_ceiling", "max"), ("slew_rise", "min"), ("slew_fall", "min"))

# Drive the benches' load
LOAD = 5e-12

# Take Cc as 0.2 of the load, which the class-AB stage's large Gm2 allows, in four MIM units
MILLER_RATIO = 0.2
MILLER_UNITS = 4

# Hold the predicted slew rate 52 % above the limit at the weakest corner. The prediction leaves out
# two losses of the rising edge: the tail rises 0.44 V by mid-edge at ss_cold and M5's drain
# conductance gives up 5 % of I5, and the same rise kicks PB up 5 mV through M5's gate overlap, which
# costs 5 % more. Mismatch then takes 2.5 sigma of about 5 %, set mostly by the bias core. With 25 %
# the extracted rising slew at ss_cold was 5.79 V/us, and 6 of 40 mismatch samples fell under 5 V/us.
# With 45 % it was 5.95 V/us and the least crossing 5.70 V/us at ff_cold_high_rc, 2.5 sigma of the
# 40 extracted samples above the limit, while the supply current at ff_hot kept 15 uA.
SLEW_MARGIN = 1.52

# Place the GBW product this far below the geometric centre of its two rows, which buys phase margin
# where the pole and zero of the load mirror and the pair's zero bind, at ss_hot_low_rc. At 0.94 the
# pair's gm/ID with the larger I5 left it under 100 um2 at L 4 um, and at L 6 um its zero took the
# phase margin.
GBW_PLACEMENT = 0.97

# Place p2 for 55 deg even if Rz cancelled nothing, and predict 65 deg or more with Rz
UNCANCELLED_MARGIN = 55.0
PHASE_MARGIN_TARGET = 65.0

# Allow the parasitics that the layout adds. The extracted layout of commit 424f0cb held 23 fF on the
# tail node, 36 fF on G6, 24 fF on G7, 30 fF on the mirror's diode node and 87 fF on OUT, most of
# it inside the cells, so each allowance covers its node's figure with a margin. The layout of the
# 6 um core at commit 2f5f7ab held 31.2 fF on G7, 24.7 fF of it inside M8, M7, MB1 and MB2.
TAIL_WIRING = 60e-15
G6_WIRING = 45e-15
G7_WIRING = 35e-15
MIRROR_WIRING = 35e-15
OUTPUT_PARASITIC = 100e-15

# Count this share of the input pair's gate capacitance on the tail node. The pair's n-well is on
# VDD, so the side that a rising step turns off leaves only its overlap and source junction there.
TAIL_GATE_SHARE = 0.2

# Add the wiring of the MIM array, 4.8 % on the extracted 10 um unit of the MIM bench
MIM_WIRING = 1.048

# Set the bias core and the mirror ratios in units of the core's current
# Feed the floating source with four units, two through each of MB1 and MB2, because M7's gate
# follows G6 only through them. With two units its pole sat near 35 MHz at ff_hot, against a
# unity-gain frequency of 9 MHz.
# Give the tail ten units, so that its share of the supply current is larger and the other branches,
# which scale with the core's current, cost less for the same I5.
CORE_RATIO = 4
TAIL_UNITS = 10
PAIR_FINGERS = 4
FLOATING_UNITS = 4
REFERENCE_UNITS = 1

# Choose the channel lengths
# Make the nfet sinks of the bias core, M9, M13 and M17 20 um long. At 2 um the drain conductance of
# MC3, whose drain is PB, let a VSS ripple move PB and NB enough to leave 59.7 dB of VSS rejection at
# ss_hot. At 12 um the core's nfet mirror MC3, MC4 still set a third of the bias current's spread
# under mismatch, and at 20 um, near the models' last bin, its threshold sigma falls from 1.45 to 0.90 mV.
# Make the bias core's pfets, M5 and M10 6 um long, nine times the area of 2 um at the same W/L. The
# bias core's current follows the threshold difference of MC1 and MC2 over I Rb, about 1 % a mV at
# ff_hot, and M5 and M10 copy MC1's threshold too, so at 2 um these pfets set most of the spread of
# the supply current and the slew rate under mismatch. At 1 um the tail's drain conductance turned a
# VDD ripple into a common-mode current that the strong-inversion mirror passed on, 61.8 dB at ff_hot.
# Make the load mirror 4 um long. Its pole and zero at the diode take phase margin as 1/L squared,
# and at 3 um its small area set a fifth of the rising slew's spread under mismatch.
PMOS_LENGTH = 6.0
SINK_LENGTH = 20.0
FEED_LENGTH = 12.0
MIRROR_LENGTH = 4.0
OUTPUT_LENGTH = 1.0

# Bias the bias core's pfets at gm/ID 10, near the input pair's own, which keeps the GBW product's
# spread over the corners within the rows
CORE_GM_ID = 10.0

# Run the matched current sources in strong inversion, where a threshold step moves their
# current least for their area
MIRROR_GM_ID = 3.5
FEED_GM_ID = 4.0

# Take the pair's drain charge as 0.4 of its gate charge, the 40/60 partition of the kit's
# models (xpart = 0). A gate step then moves the drain current at once by 0.4 Cgg dV/dt against
# gm, which puts a zero in the right half plane at gm1/(0.4 Cgg), a few times the pair's ft.
PAIR_DRAIN_SHARE = 0.4

# Give the input pair at least this gate area a side, in um2, for its share of the offset, on the
# shortest of these lengths that reaches it at the pair's gm/ID. The pair's zero caps the area:
# 331 um2 at L 6 um held the offset sigma to 1.66 mV but left 51.3 deg of phase margin at ff_hot.
PAIR_AREA = 100.0
PAIR_LENGTHS = (4.0, 6.0, 8.0, 12.0)

# Run the feed's replica branch M16, M17 and M18 at one unit, and draw the feed M8 as one finger a
# unit, so that M16 mirrors one unit into M8's four. Feed and sink still carry one current, because
# M17 copies one unit of M9. At four units the replica drew 8 uA of the supply current at ff_hot.
REPLICA_UNITS = 1

# Draw the floating source's sink as two fingers of two sink units each
SINK_FINGERS = 2

# Choose the inversion levels where nothing else sets them
OUTPUT_GM_ID = 14.0
FLOATING_GM_ID = 10.0
SINK_GM_ID = 5.0

# Share one resistor unit between Rz and Rb
RESISTOR_WIDTH = 1.41
NULLING_UNITS = 6

# Raise Rz above the reference's (1 + CL/Cc)/Gm2, which would about cancel p2, so that its zero lies
# near the unity-gain frequency. Its lead then pays for the poles of the mirror, the pair, M7's gate
# and Rz itself. Of 1.0, 1.2, 1.4 and 1.6, each raised the worst predicted phase margin, from 59.7 to
# 65.9 deg at ss_hot_low_rc, and 1.8 asked for units longer than the strips while the output search
# starts small.
NULLING_LEAD = 1.6

# Keep the start-up pull-up long and narrow, so that it draws a fraction of a microampere.
# Build it of 20 um pieces in series, because the kit's models stop at 20.2 um.
STARTUP_WIDTH = 0.42
STARTUP_LENGTH = 20.0
STARTUP_PIECES = 5

# Scale the pull-up's current as 1/L from the L 4 um table. It lay within 8 % of ngspice at tt and
# ss_cold, where the L 20 um table scaled by 1/5 lies 11 % low.
STARTUP_TABLE_LENGTH = 4.0

# Round widths and lengths to this step, in um
SIZE_STEP = 0.05

# Call the tail current settled within this fraction, which the 0.05 um rounding of the core's unit
# can toggle by 0.2 % from pass to pass
SETTLED = 5e-3


class SizingError(ValueError):
    """A sizing that can't be done or whose prediction misses the specification."""


@dataclass(frozen=True)
class Corner:
    """One corner of a limits file, with its passives named nom, high or low."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    crossing: bool = False


def read_toml(path):
    """Read a limits file, or raise SizingError naming it."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"{path}: can't read the limits ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: not TOML (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None


def entries(path, data, key):
    """Return an array of tables of a limits file, empty if it is absent."""
    found = data.get(key, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise SizingError(f"{path}: [[{key}]] is not a list of tables")
    return found


def is_number(value):
    """Tell whether a TOML value is a finite integer or float."""
    # Refuse booleans, which Python counts as integers
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def required_text(path, where, entry, key):
    """Return a key's text, or raise SizingError if it is missing, empty or not a string."""
    if key not in entry or entry[key] == "":
        raise SizingError(f"{path}: {where} has no {key}")
    if not isinstance(entry[key], str):
        raise SizingError(f"{path}: {where}: {key} = {entry[key]!r} is not a string")
    return entry[key]


def read_corners(path, crossing=False):
    """Read the corners of a limits file, refusing a missing or garbled value."""
    choices = {"process": kit.PROCESSES, "res": kit.PASSIVE_CORNERS, "cap": kit.PASSIVE_CORNERS}
    corners = []
    for number, entry in enumerate(entries(path, read_toml(path), "corner"), start=1):
        name = required_text(path, f"[[corner]] entry {number}", entry, "name")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise SizingError(f"{path}: corner {name} has no {key}")
        for key in ("vdd", "temp"):
            if not is_number(entry[key]):
                raise SizingError(f"{path}: corner {name}: {key} = {entry[key]!r} is not a finite number")
        for key, allowed in choices.items():
            if key in entry and entry[key] not in allowed:
                raise SizingError(f"{path}: corner {name}: {key} = {entry[key]!r} is not one of "
                                  f"{', '.join(allowed)}")
        corners.append(Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                              temp=float(entry["temp"]), res=entry.get("res", "nom"),
                              cap=entry.get("cap", "nom"), crossing=crossing))
    if not corners:
        raise SizingError(f"{path}: no [[corner]] entries")
    return corners


def read_limits(path):
    """Read the binding rows of a limits file as {row: (min, max)}, refusing a garbled row."""
    rows = {}
    seen = set()
    for number, entry in enumerate(entries(path, read_toml(path), "spec"), start=1):
        name = required_text(path, f"[[spec]] entry {number}", entry, "name")
        required_text(path, f"row {name}", entry, "figure")
        if name in seen:
            raise SizingError(f"{path}: row {name} appears twice")
        seen.add(name)
        for key in ("min", "max"):
            if key in entry and not is_number(entry[key]):
                raise SizingError(f"{path}: row {name}: {key} = {entry[key]!r} is not a finite number")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SizingError(f"{path}: row {name}: stretch = {stretch!r} is neither true nor false")
        if stretch:
            continue
        if "min" not in entry and "max" not in entry:
            raise SizingError(f"{path}: binding row {name} has neither min nor max")
        rows[name] = (entry.get("min"), entry.get("max"))
    missing = [name for name in BINDING_ROWS if name not in rows]
    if missing:
        raise SizingError(f"{path}: no binding row {', '.join(missing)}")

    # Require the bounds that the sizing reads itself
    for name, key in SIZING_BOUNDS:
        low, high = rows[name]
        if (low if key == "min" else high) is None:
            raise SizingError(f"{path}: row {name} has no {key}, which the sizing reads")
    return rows


def weakest(values):
    """Return the name whose value is least, the first of equals."""
    if not values:
        raise SizingError("no corners to choose from")
    return min(values, key=values.get)


def strongest(values):
    """Return the name whose value is greatest, the first of equals."""
    if not values:
        raise SizingError("no corners to choose from")
    return max(values, key=values.get)


def round_size(value):
    """Round a size in um to the size step, never below it."""
    return max(SIZE_STEP, round(value / SIZE_STEP) * SIZE_STEP)


def round_even(value):
    """Round to the nearest even whole number, at least 2."""
    return max(2, 2 * round(value / 2))


@dataclass(frozen=True)
class Point:
    """A device's operating point from a table: current, gm, gds, Cgg, VGS and VDS(sat)."""

    current: float
    gm: float
    gds: float
    cgg: float
    vgs: float
    vdsat: float


def operating_point(type, corner, length, vds, width, current):
    """Return the operating point of a device of total width carrying a current."""
    found = table(type, corner.process, corner.temp, length, vds).at("id_w_a_per_um", current / width)
    gm = current * found["gm_id_per_v"]
    return Point(current=current, gm=gm, gds=gm / found["gm_gds"], cgg=gm / (2 * math.pi * found["ft_hz"]),
                 vgs=found["vgs_v"], vdsat=found["vdsat_v"])


def density_at(type, corner, length, vds, gm_id):
    """Return the current per um of width at a gm/ID."""
    return table(type, corner.process, corner.temp, length, vds).at("gm_id_per_v", gm_id)["id_w_a_per_um"]


def core_current(corner, unit_width, resistance):
    """Solve the beta multiplier's current at a corner.

    The diode device has one unit of width and the degenerated one CORE_RATIO units, its
    body tied to its source.  The current satisfies VSG(diode) - VSG(degenerated) = I Rb.
    """
    diode = table("pfet", corner.process, corner.temp, PMOS_LENGTH, 1)
    degenerated = table("pfet", corner.process, corner.temp, PMOS_LENGTH, 2)
    wide = CORE_RATIO * unit_width

    def balance(log_current):
        current = math.exp(log_current)
        difference = (diode.at("id_w_a_per_um", current / unit_width)["vgs_v"]
                      - degenerated.at("id_w_a_per_um", current / wide)["vgs_v"])
        return difference - current * resistance

    # Search between the table's least and greatest currents of the wide device
    low = math.log(max(diode.columns["id_w_a_per_um"][0] * unit_width,
                       degenerated.columns["id_w_a_per_um"][0] * wide) * 1.001)
    high = math.log(min(diode.columns["id_w_a_per_um"][-1] * unit_width,
                        degenerated.columns["id_w_a_per_um"][-1] * wide) * 0.999)
    if balance(low) <= 0 or balance(high) >= 0:
        raise SizingError(f"{corner.name}: the bias core has no solution within the tables")
    return math.exp(brentq(balance, low, high, xtol=1e-6))


@dataclass
class Sizes:
    """The sized op-amp: unit widths in um, currents in A at tt, passives in their units."""

    unit_width: float = 0.0
    core_current: float = 0.0
    pair_width: float = 0.0
    pair_length: float = 0.0
    sink_width: float = 0.0
    feed_width: float = 0.0
    mirror_width: float = 0.0
    output_fingers: int = 0
    nmos_output_unit: float = 0.0
    pmos_output_unit: float = 0.0
    floating_nmos_width: float = 0.0
    floating_pmos_width: float = 0.0
    mim_width: float = 0.0
    resistor_length: float = 0.0
    nulling_units: int = NULLING_UNITS
    bias_units: int = 0
    miller: float = 0.0
    bias_resistance: float = 0.0
    tail_capacitance: float = TAIL_WIRING


@dataclass(frozen=True)
class Prediction:
    """The predicted figures at one corner, in SI units and degrees."""

    corner: Corner
    core_current: float
    tail: float
    input_gm: float
    mirror_gm: float
    feed_gm: float
    sink_gm: float
    first_gain: float
    tail_capacitance: float
    output_current: float
    output_gm: float
    miller: float
    nulling: float
    bias: float
    gbw: float
    gbw_bench: float
    slew: float
    supply_current: float
    phase_margin: float
    unity_frequency: float
    gain_db: float
    second_pole: float
    zero: float
    resistor_pole: float
    mirror_pole: float
    pair_zero: float
    gate7_pole: float
    tail_headroom: float
    tail_vdsat: float
    output_vdsat: tuple
    startup_current: float


def loop_gain(frequency, parts):
    """Return the loop gain in unity feedback at a frequency in hertz, every pole and zero in hertz."""
    s = 1j * frequency
    gain = (parts["gain"] * (1 - s / parts["zero"]) * (1 + s / (2 * parts["mirror"])) * (1 - s / parts["pair"])
            * (1 + s / parts["gate7_zero"]))
    for pole in (parts["first"], parts["second"], parts["fourth"], parts["mirror"], parts["gate7"]):
        gain /= 1 + s / pole
    return gain


def loop_phase(frequency, parts):
    """Return the loop gain's phase in degrees, summed pole by pole so that it never wraps."""
    angle = (-math.atan(frequency / parts["zero"]) + math.atan(frequency / (2 * parts["mirror"]))
             - math.atan(frequency / parts["pair"]) + math.atan(frequency / parts["gate7_zero"]))
    for pole in (parts["first"], parts["second"], parts["fourth"], parts["mirror"], parts["gate7"]):
        angle -= math.atan(frequency / pole)
    return math.degrees(angle)


def margin(parts):
    """Return the unity-gain frequency and the phase margin of a loop."""
    def excess(log_frequency):
        return math.log(abs(loop_gain(math.exp(log_frequency), parts)))
    low, high = math.log(parts["first"]), math.log(1e12)
    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError("the loop gain never crosses 1 between the dominant pole and 1 THz")
    unity = math.exp(brentq(excess, low, high, xtol=1e-9))
    return unity, 180 + loop_phase(unity, parts)


def predict(sizes, corner):
    """Predict the op-amp's figures at a corner from the tables and the kit's passives."""
    unit = sizes.unit_width
    unit_resistor = kit.resistor_value(RESISTOR_WIDTH, sizes.resistor_length, corner.res, corner.process,
                                       corner.temp)
    bias = sizes.bias_units * unit_resistor
    nulling = sizes.nulling_units * unit_resistor
    miller_cap = MILLER_UNITS * kit.mim_capacitance(sizes.mim_width, sizes.mim_width, corner.cap) * MIM_WIRING

    # Bias core and the currents mirrored from it
    core = core_current(corner, unit, bias)
    tail = TAIL_UNITS * core
    floating = FLOATING_UNITS * core
    fingers = sizes.output_fingers
    output = fingers * core

    # First stage
    pair = operating_point("pfet", corner, sizes.pair_length, 2, PAIR_FINGERS * sizes.pair_width, tail / 2)
    mirror = operating_point("nfet", corner, MIRROR_LENGTH, 1, 2 * sizes.mirror_width, tail / 2)
    sink = operating_point("nfet", corner, SINK_LENGTH, 1, FLOATING_UNITS * sizes.sink_width, floating)
    feed = operating_point("pfet", corner, FEED_LENGTH, 1, FLOATING_UNITS * sizes.feed_width, floating)
    tail_device = operating_point("pfet", corner, PMOS_LENGTH, 0.3, TAIL_UNITS * unit, tail)
    tail_cap = TAIL_WIRING + TAIL_GATE_SHARE * pair.cgg

    # Second stage
    nmos_out = operating_point("nfet", corner, OUTPUT_LENGTH, 2, fingers * sizes.nmos_output_unit, output)
    pmos_out = operating_point("pfet", corner, OUTPUT_LENGTH, 2, fingers * sizes.pmos_output_unit, output)
    output_gm = nmos_out.gm + pmos_out.gm

    # M7's gate follows G6 through the floating source, whose two devices drive it in parallel.
    # M7's share of Gm2 therefore lags, a pole at M7's gate with a zero where Gm2 is whole again.
    source_units = FLOATING_UNITS // 2
    floating_gm = sum(operating_point(kind, corner, OUTPUT_LENGTH, 1, source_units * width, source_units * core).gm
                      for kind, width in (("nfet", sizes.floating_nmos_width), ("pfet", sizes.floating_pmos_width)))
    gate7 = floating_gm / (2 * math.pi * (pmos_out.cgg + G7_WIRING))

    # Gains, poles and zero of the Miller loop with Rz
    first_conductance = pair.gds + mirror.gds + sink.gds + feed.gds
    second_conductance = nmos_out.gds + pmos_out.gds
    gain = pair.gm / first_conductance * output_gm / second_conductance
    gate = nmos_out.cgg + pmos_out.cgg + G6_WIRING + G7_WIRING
    out = LOAD + OUTPUT_PARASITIC
    parts = {
        "gain": gain,
        "first": first_conductance * second_conductance / (output_gm * miller_cap) / (2 * math.pi),
        "second": output_gm * miller_cap / (gate * out + miller_cap * (gate + out)) / (2 * math.pi),
        "fourth": 1 / (2 * math.pi * nulling * gate),
        "zero": 1 / (2 * math.pi * miller_cap * (1 / output_gm - nulling)),
        "mirror": mirror.gm / (2 * math.pi * (2 * mirror.cgg + MIRROR_WIRING)),
        "pair": pair.gm / (2 * math.pi * PAIR_DRAIN_SHARE * pair.cgg),
        "gate7": gate7,
        "gate7_zero": gate7 * output_gm / nmos_out.gm,
    }
    unity, phase = margin(parts)

    # Start-up pull-up, scaled as 1/L in strong inversion
    pull_up = table("pfet", corner.process, corner.temp, STARTUP_TABLE_LENGTH, 2).at("vgs_v", min(corner.vdd, 3.3))
    startup = pull_up["id_w_a_per_um"] * STARTUP_WIDTH * STARTUP_TABLE_LENGTH / (STARTUP_LENGTH * STARTUP_PIECES)

    # Supply current: core, tail, floating source and its replica, both reference branches, output and start-up
    supply = (2 + TAIL_UNITS + FLOATING_UNITS + REPLICA_UNITS + 2 * REFERENCE_UNITS) * core + output + startup
    return Prediction(
        corner=corner, core_current=core, tail=tail, input_gm=pair.gm, mirror_gm=mirror.gm, feed_gm=feed.gm,
        sink_gm=sink.gm, first_gain=pair.gm / first_conductance, tail_capacitance=tail_cap, output_current=output,
        output_gm=output_gm, miller=miller_cap, nulling=nulling, bias=bias,
        gbw=pair.gm / (2 * math.pi * miller_cap),
        gbw_bench=abs(loop_gain(100e3, parts)) * 100e3,
        slew=tail / (miller_cap + tail_cap), supply_current=supply, phase_margin=phase,
        unity_frequency=unity, gain_db=20 * math.log10(gain), second_pole=parts["second"],
        zero=parts["zero"], resistor_pole=parts["fourth"], mirror_pole=parts["mirror"], pair_zero=parts["pair"],
        gate7_pole=gate7,
        tail_headroom=corner.vdd - corner.vdd / 2 - pair.vgs, tail_vdsat=tail_device.vdsat,
        output_vdsat=(nmos_out.vdsat, pmos_out.vdsat), startup_current=startup)


def mim_side(capacitance):
    """Return the side of a square MIM unit of a capacitance at the kit's nominal values."""
    def excess(side):
        return kit.mim_capacitance(side, side, "nom") - capacitance
    if excess(2.0) > 0 or excess(30.0) < 0:
        raise SizingError(f"a MIM unit of {capacitance * 1e15:.0f} fF is outside the sides 2 to 30 um")
    return round(brentq(excess, 2.0, 30.0, xtol=1e-6), 2)


def resistor_length(resistance):
    """Return the length of a res_high_po strip of RESISTOR_WIDTH with a nominal resistance."""
    def excess(length):
        return kit.resistor_value(RESISTOR_WIDTH, length, "nom", "tt", 27) - resistance
    if excess(0.51) > 0 or excess(100.0) < 0:
        raise SizingError(f"a unit of {resistance:.0f} ohm is outside the strip lengths 0.51 to 100 um")
    return round_size(brentq(excess, 0.51, 100.0, xtol=1e-6))


def resistor_factor(corner, length):
    """Return the resistor unit at a corner relative to nominal at tt, 27 C."""
    typical = kit.resistor_value(RESISTOR_WIDTH, length, "nom", "tt", 27)
    return kit.resistor_value(RESISTOR_WIDTH, length, corner.res, corner.process, corner.temp) / typical


def pair_size(typical, current, gm_id):
    """Return the pair's length and finger width: the shortest table length whose area reaches PAIR_AREA."""
    for length in PAIR_LENGTHS:
        width = current / density_at("pfet", typical, length, 2, gm_id)
        if width * length >= PAIR_AREA:
            break
    else:
        raise SizingError(f"no pair length up to {PAIR_LENGTHS[-1]:g} um reaches {PAIR_AREA:g} um2 at gm/ID "
                          f"{gm_id:.2f}")
    return length, round_size(width / PAIR_FINGERS)


def size_bias(sizes, corners, limits, typical, log):
    """Size the tail current for the slew rate and the input pair for the GBW product.

    Both depend on how the bias core's current and gm move over the corners, and the slew
    rate on the pair's gate capacitance at the tail, so the steps run until the tail current
    settles.
    """
    slew = max(limits["slew_rise"][0], limits["slew_fall"][0]) * 1e6 * SLEW_MARGIN
    gbw_low, gbw_high = limits["gbw"][0] * 1e6, limits["gbw_ceiling"][1] * 1e6
    miller_caps = {corner.name: MILLER_UNITS * kit.mim_capacitance(sizes.mim_width, sizes.mim_width, corner.cap)
                   * MIM_WIRING for corner in corners}
    typical_cap = miller_caps[typical.name]
    current_ratio = {corner.name: 1.0 for corner in corners}
    gm_ratio = {corner.name: 1.0 for corner in corners}
    tail = 0.0
    tail_cap = sizes.tail_capacitance
    for attempt in range(1, 21):

        # Tail current from the slew rate at the weakest bias current
        needed = {name: slew * (miller_caps[name] + tail_cap) / ratio
                  for name, ratio in current_ratio.items()}
        binding = strongest(needed)
        previous, tail = tail, needed[binding]
        core = tail / TAIL_UNITS

        # Input gm from the GBW product, centred between its floor and ceiling
        spread = {name: gm_ratio[name] * typical_cap / miller_caps[name] for name in gm_ratio}
        slowest, fastest = weakest(spread), strongest(spread)
        if spread[fastest] / spread[slowest] >= gbw_high / gbw_low:
            raise SizingError(f"the GBW product spreads {spread[fastest] / spread[slowest]:.2f} to 1 "
                              f"from {slowest} to {fastest}, more than the rows allow")
        gbw = GBW_PLACEMENT * math.sqrt(gbw_low * gbw_high / (spread[slowest] * spread[fastest]))
        input_gm = miller.input_transconductance(gbw, typical_cap)
        gm_id = input_gm / (tail / 2)
        pair_length, pair_width = pair_size(typical, tail / 2, gm_id)

        # Bias core's unit at its own inversion level
        unit = round_size(core / density_at("pfet", typical, PMOS_LENGTH, 1, CORE_GM_ID))

        # Bias resistor that gives the core's current at tt, then the core at every corner
        diode = operating_point("pfet", typical, PMOS_LENGTH, 1, unit, core)
        degenerated = operating_point("pfet", typical, PMOS_LENGTH, 2, CORE_RATIO * unit, core)
        bias = (diode.vgs - degenerated.vgs) / core
        length = sizes.resistor_length or 10.0
        currents = {corner.name: core_current(corner, unit, bias * resistor_factor(corner, length))
                    for corner in corners}
        gms = {corner.name: operating_point("pfet", corner, pair_length, 2, PAIR_FINGERS * pair_width,
                                            TAIL_UNITS / 2 * currents[corner.name]).gm for corner in corners}
        current_ratio = {name: value / currents[typical.name] for name, value in currents.items()}
        gm_ratio = {name: value / gms[typical.name] for name, value in gms.items()}

        # Tail node: wiring and the gate of the pair's side that a rising step turns off
        pair = operating_point("pfet", typical, pair_length, 2, PAIR_FINGERS * pair_width, tail / 2)
        tail_cap = TAIL_WIRING + TAIL_GATE_SHARE * pair.cgg
        log(f"size: bias pass {attempt}: I5 {tail * 1e6:.2f} uA for the slew at {binding}, GBW at tt "
            f"{gbw / 1e6:.2f} MHz (slowest {slowest}, fastest {fastest}), pair gm/ID {gm_id:.2f} on "
            f"{PAIR_FINGERS} x {pair_width:.2f} x {pair_length:g} um, tail {tail_cap * 1e15:.0f} fF, "
            f"unit {unit:.2f} um, Rb {bias / 1e3:.1f} kohm")
        if abs(tail - previous) < SETTLED * tail:
            break
    else:
        raise SizingError("the tail current did not settle in 20 passes")

    sizes.unit_width = unit
    sizes.pair_width = pair_width
    sizes.pair_length = pair_length
    sizes.tail_capacitance = tail_cap
    sizes.core_current = currents[typical.name]
    sizes.bias_resistance = bias


def size_output(sizes, corners, typical, log):
    """Size the output stage for the phase margin target at the worst corner."""
    core = sizes.core_current

    # Sinks, feeds, floating source and load mirror from their inversion levels
    sizes.sink_width = round_size(core / density_at("nfet", typical, SINK_LENGTH, 1, SINK_GM_ID))
    sizes.feed_width = round_size(core / density_at("pfet", typical, FEED_LENGTH, 1, FEED_GM_ID))
    sizes.floating_nmos_width = round_size(core / density_at("nfet", typical, OUTPUT_LENGTH, 2, FLOATING_GM_ID))
    sizes.floating_pmos_width = round_size(core / density_at("pfet", typical, OUTPUT_LENGTH, 2, FLOATING_GM_ID))
    nmos_density = density_at("nfet", typical, OUTPUT_LENGTH, 2, OUTPUT_GM_ID)
    pmos_density = density_at("pfet", typical, OUTPUT_LENGTH, 2, OUTPUT_GM_ID)

    mirror_density = density_at("nfet", typical, MIRROR_LENGTH, 1, MIRROR_GM_ID)
    sizes.mirror_width = round_size(TAIL_UNITS / 2 * core / mirror_density / 2)

    # Raise the output current until p2 clears the GBW product at every corner, then the margin
    for fingers in range(2, 41):
        sizes.output_fingers = fingers
        sizes.nmos_output_unit = round_size(core / nmos_density)
        sizes.pmos_output_unit = round_size(core / pmos_density)
        settle_resistors(sizes, typical)
        predictions = {corner.name: predict(sizes, corner) for corner in corners}
        ratios = {name: found.second_pole / miller.second_pole_needed(found.gbw, UNCANCELLED_MARGIN)
                  for name, found in predictions.items()}
        margins = {name: found.phase_margin for name, found in predictions.items()}
        closest, worst = weakest(ratios), weakest(margins)
        log(f"size: output at {fingers} units ({fingers * core * 1e6:.1f} uA at tt): p2 at {ratios[closest]:.2f} "
            f"of the {UNCANCELLED_MARGIN:g} deg need at {closest}, worst phase margin {margins[worst]:.1f} deg "
            f"at {worst}")
        if ratios[closest] >= 1 and margins[worst] >= PHASE_MARGIN_TARGET:
            return
    raise SizingError(f"no output current up to 40 units places p2 for a {UNCANCELLED_MARGIN:g} deg margin "
                      f"and a {PHASE_MARGIN_TARGET:g} deg phase margin with Rz")


def settle_resistors(sizes, typical):
    """Choose the shared resistor unit from Rz, and Rb in whole units of it."""
    output_gm = predict_output_gm(sizes, typical)
    nulling = miller.nulling_resistor(output_gm, LOAD, sizes.miller) * NULLING_LEAD
    sizes.resistor_length = resistor_length(nulling / NULLING_UNITS)
    unit = kit.resistor_value(RESISTOR_WIDTH, sizes.resistor_length, "nom", "tt", 27)
    sizes.bias_units = round_even(sizes.bias_resistance / unit)


def predict_output_gm(sizes, typical):
    """Return Gm2 = gm6 + gm7 at tt."""
    output = sizes.output_fingers * sizes.core_current
    nmos = operating_point("nfet", typical, OUTPUT_LENGTH, 2, sizes.output_fingers * sizes.nmos_output_unit, output)
    pmos = operating_point("pfet", typical, OUTPUT_LENGTH, 2, sizes.output_fingers * sizes.pmos_output_unit, output)
    return nmos.gm + pmos.gm


def size(limits_path=LIMITS, crossings_path=CROSSINGS, log=print):
    """Size the op-amp and return its sizes with the predictions at every corner."""
    corners = read_corners(limits_path) + read_corners(crossings_path, crossing=True)
    corners = [corner for number, corner in enumerate(corners)
               if corner.name not in {earlier.name for earlier in corners[:number]}]
    limits = read_limits(limits_path)

    # Refuse a garbled row of the crossings too, though the sizing judges them by the specification's rows
    read_limits(crossings_path)
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        raise SizingError(f"{limits_path}: no corner named tt")
    sizes = Sizes()

    # Miller capacitor in four square units
    sizes.miller = miller.miller_capacitor(LOAD, ratio=MILLER_RATIO)
    sizes.mim_width = mim_side(sizes.miller / MILLER_UNITS)
    log(f"size: Cc {sizes.miller * 1e12:.2f} pF in {MILLER_UNITS} units of {sizes.mim_width:.2f} um")

    # Bias, first stage and output stage, then the bias again on the chosen resistor unit
    size_bias(sizes, corners, limits, typical, log)
    size_output(sizes, corners, typical, log)
    size_bias(sizes, corners, limits, typical, log)
    size_output(sizes, corners, typical, log)
    return sizes, corners, limits


@dataclass(frozen=True)
class Device:
    """One transistor or group of the op-amp, sizes in um and current in A at tt."""

    name: str
    role: str
    type: str
    w: float
    l: float
    fingers: int
    current: float
    series: int = 1

    @property
    def total_width(self):
        return round(self.w * self.fingers, 3)


def devices(sizes, typical_prediction):
    """Return every transistor of the op-amp with its finger width, length, fingers and current."""
    core = typical_prediction.core_current
    output = typical_prediction.output_current
    tail = typical_prediction.tail
    unit = sizes.unit_width
    startup = typical_prediction.startup_current
    sink_finger = round_size(FLOATING_UNITS * sizes.sink_width / SINK_FINGERS)
    rows = [
        ("M1", "input pair, one side", "pfet", sizes.pair_width, sizes.pair_length, PAIR_FINGERS, tail / 2),
        ("M2", "input pair, other side", "pfet", sizes.pair_width, sizes.pair_length, PAIR_FINGERS, tail / 2),
        ("M3", "load mirror input", "nfet", sizes.mirror_width, MIRROR_LENGTH, 2, tail / 2),
        ("M4", "load mirror output", "nfet", sizes.mirror_width, MIRROR_LENGTH, 2, tail / 2),
        ("M5", "tail current source", "pfet", unit, PMOS_LENGTH, TAIL_UNITS, tail),
        ("M6", "output, pull-down", "nfet", sizes.nmos_output_unit, OUTPUT_LENGTH, sizes.output_fingers, output),
        ("M7", "output, pull-up", "pfet", sizes.pmos_output_unit, OUTPUT_LENGTH, sizes.output_fingers, output),
        ("MB1", "floating source, nfet", "nfet", sizes.floating_nmos_width, OUTPUT_LENGTH, FLOATING_UNITS // 2,
         FLOATING_UNITS * core / 2),
        ("MB2", "floating source, pfet", "pfet", sizes.floating_pmos_width, OUTPUT_LENGTH, FLOATING_UNITS // 2,
         FLOATING_UNITS * core / 2),
        ("M8", "floating source feed", "pfet", sizes.feed_width, FEED_LENGTH, FLOATING_UNITS, FLOATING_UNITS * core),
        ("M9", "floating source sink", "nfet", sink_finger, SINK_LENGTH, SINK_FINGERS, FLOATING_UNITS * core),
        ("M16", "feed replica, diode", "pfet", sizes.feed_width, FEED_LENGTH, REPLICA_UNITS, REPLICA_UNITS * core),
        ("M17", "feed replica sink", "nfet", sizes.sink_width, SINK_LENGTH, REPLICA_UNITS, REPLICA_UNITS * core),
        ("M18", "feed replica cascode", "nfet", sizes.floating_nmos_width, OUTPUT_LENGTH, REPLICA_UNITS,
         REPLICA_UNITS * core),
        ("M10", "nfet reference feed", "pfet", unit, PMOS_LENGTH, REFERENCE_UNITS, REFERENCE_UNITS * core),
        ("M11", "nfet reference of MB1", "nfet", sizes.floating_nmos_width, OUTPUT_LENGTH, 1,
         REFERENCE_UNITS * core),
        ("M12", "nfet reference of M6", "nfet", sizes.nmos_output_unit, OUTPUT_LENGTH, 1, REFERENCE_UNITS * core),
        ("M13", "pfet reference sink", "nfet", sizes.sink_width, SINK_LENGTH, REFERENCE_UNITS,
         REFERENCE_UNITS * core),
        ("M14", "pfet reference of MB2", "pfet", sizes.floating_pmos_width, OUTPUT_LENGTH, 1,
         REFERENCE_UNITS * core),
        ("M15", "pfet reference of M7", "pfet", sizes.pmos_output_unit, OUTPUT_LENGTH, 1, REFERENCE_UNITS * core),
        ("MC1", "bias core diode", "pfet", unit, PMOS_LENGTH, 1, core),
        ("MC2", "bias core, degenerated by Rb", "pfet", unit, PMOS_LENGTH, CORE_RATIO, core),
        ("MC3", "bias core mirror output", "nfet", sizes.sink_width, SINK_LENGTH, 1, core),
        ("MC4", "bias core mirror diode", "nfet", sizes.sink_width, SINK_LENGTH, 1, core),
        ("MS1", "start-up pull-up", "pfet", STARTUP_WIDTH, STARTUP_LENGTH, 1, startup, STARTUP_PIECES),
        ("MS2", "start-up sense", "nfet", 1.0, 1.0, 1, startup),
        ("MS3", "start-up injector", "nfet", 1.0, 1.0, 1, 0.0),
    ]
    return [Device(*row) for row in rows]


def offset_groups(found, typical_prediction):
    """Return the device groups of the offset budget at tt, each with its offset per volt on a gate.

    A threshold step on a current source moves its current by gm times the step, which the pair
    must match, so a source's gain is its gm over gm1. The feed's replica M16 and M17 share the
    sink's gate NB, so the bias core's own mismatch moves feed and sink alike and is left out. A
    step in a class-AB reference moves the output stage's gate by itself, which the first stage
    corrects with its own gain.
    """
    by_name = {device.name: device for device in found}

    # Gate areas of each group
    def areas(*names):
        missing = [name for name in names if name not in by_name]
        if missing:
            raise SizingError(f"the offset budget needs devices {', '.join(missing)}")
        return tuple(round(by_name[name].w * by_name[name].l * by_name[name].fingers, 4) for name in names)

    pair_gm = typical_prediction.input_gm
    reference = 1 / typical_prediction.first_gain
    return [
        Group("input pair, M1 and M2", "pfet", areas("M1", "M2"), 1.0),
        Group("load mirror, M3 and M4", "nfet", areas("M3", "M4"), typical_prediction.mirror_gm / pair_gm),
        Group("floating source feed, M8 and its replica M16", "pfet", areas("M8", "M16"),
              typical_prediction.feed_gm / pair_gm),
        Group("floating source sink, M9 and its replica M17", "nfet", areas("M9", "M17"),
              typical_prediction.sink_gm / pair_gm),
        Group("class-AB references, M11 and M12", "nfet", areas("M11", "M12"), reference),
        Group("class-AB references, M14 and M15", "pfet", areas("M14", "M15"), reference),
    ]


def offset_report(found, typical_prediction, folder=None):
    """Return the offset budget's lines and its total sigma in V."""
    coefficients = {type: coefficient(type, folder) for type in ("nfet", "pfet")}
    shares, total = budget(offset_groups(found, typical_prediction), coefficients)
    lines = ["", f"Offset budget at tt (threshold mismatch {coefficients['nfet'] * 1e3:.1f} mV um for the nfet, "
             f"{coefficients['pfet'] * 1e3:.1f} for the pfet, over the root of W L)", "",
             f"{'Group':<48}{'Type':<6}{'Area um2':>10}{'mV per mV':>11}{'Share mV':>10}"]
    for share in shares:
        group = share.group
        lines.append(f"{group.name:<48}{group.type:<6}{group.areas[0]:>10.1f}{group.gain:>11.3f}"
                     f"{share.sigma * 1e3:>10.3f}")
    lines.append(f"{'Total in quadrature':<75}{total * 1e3:>10.3f}")
    lines.append(f"Largest share: {shares[0].group.name}")
    return lines, total


def check_primitives(sizes, found):
    """Build each primitive description once, so that an illegal size fails here."""
    from gusla.primitives.diffpair import DiffPair
    from gusla.primitives.mim import MimArray
    from gusla.primitives.mirror import Mirror
    from gusla.primitives.mos import Mos
    from gusla.primitives.resistor import ResistorArray
    by_name = {device.name: device for device in found}
    pair, load = by_name["M1"], by_name["M3"]
    try:
        DiffPair("pfet", pair.w, pair.l, pair.fingers)
        Mirror("nfet", load.w, load.l, (1, 1))
        for device in found:
            if device.name not in ("M1", "M2", "M3", "M4"):
                Mos(device.type, device.w, device.l, device.fingers)
        MimArray(sizes.mim_width, sizes.mim_width, 2, MILLER_UNITS // 2)
        ResistorArray(RESISTOR_WIDTH, sizes.resistor_length,
                      (("RZ", sizes.nulling_units), ("RB", sizes.bias_units)))
    except ValueError as error:
        raise SizingError(f"a sized primitive is illegal: {error}") from None


def sizes_text(sizes, found, source):
    """Return the committed sizes file."""
    nominal_unit = kit.resistor_value(RESISTOR_WIDTH, sizes.resistor_length, "nom", "tt", 27)
    by_name = {device.name: device for device in found}
    lines = [
        "# Op-amp device sizes",
        "# Generated by `gusla size` from the gm/ID tables in data/gmid/ and the kit's passives, with the",
        f"# limits of {os.path.relpath(source)}.  Do not edit: change the sizing and run `gusla size` again.",
        "# Widths and lengths are in um, w per finger; currents are predicted at tt, 27 C.",
        "",
    ]

    # Matched groups
    pair, load = by_name["M1"], by_name["M3"]
    lines += ["[pair]", 'devices = ["M1", "M2"]', 'type = "pfet"', f"w = {pair.w:g}", f"l = {pair.l:g}",
              f"fingers = {pair.fingers}", "dummies = 1", f"current_ua = {pair.current * 1e6:.3f}", ""]
    lines += ["[mirror]", 'devices = ["M3", "M4"]', 'type = "nfet"', f"w = {load.w:g}", f"l = {load.l:g}",
              "ratio = [1, 1]", "dummies = 1", f"current_ua = {load.current * 1e6:.3f}", ""]

    # Single devices
    for device in found:
        if device.name in ("M1", "M2", "M3", "M4"):
            continue
        lines += ["[[mos]]", f'name = "{device.name}"', f'role = "{device.role}"', f'type = "{device.type}"',
                  f"w = {device.w:g}", f"l = {device.l:g}", f"fingers = {device.fingers}"]
        if device.series > 1:
            lines.append(f"series = {device.series}")
        lines += [f"current_ua = {device.current * 1e6:.3f}", ""]

    # Passives
    capacitance = MILLER_UNITS * kit.mim_capacitance(sizes.mim_width, sizes.mim_width, "nom")
    lines += ["[miller]", 'name = "Cc"', f"w = {sizes.mim_width:g}", f"l = {sizes.mim_width:g}", "rows = 2",
              f"columns = {MILLER_UNITS // 2}", f"capacitance_pf = {capacitance * 1e12:.4f}", ""]
    lines += ["[resistors]", f"w = {RESISTOR_WIDTH:g}", f"l = {sizes.resistor_length:g}", "dummies = 1",
              f"rz_units = {sizes.nulling_units}", f"rb_units = {sizes.bias_units}",
              f"rz_kohm = {sizes.nulling_units * nominal_unit / 1e3:.3f}",
              f"rb_kohm = {sizes.bias_units * nominal_unit / 1e3:.3f}", ""]
    return "\n".join(lines)


def binding_corners(predictions):
    """Return the corner that binds each row: the least slew, the greatest supply current,
    both ends of the GBW product, the least phase margin and the least gain."""
    def by(figure):
        return {prediction.corner.name: getattr(prediction, figure) for prediction in predictions}
    return {
        "slew": weakest(by("slew")),
        "supply_current": strongest(by("supply_current")),
        "gbw_low": weakest(by("gbw")),
        "gbw_high": strongest(by("gbw")),
        "phase_margin": weakest(by("phase_margin")),
        "dc_gain": weakest(by("gain_db")),
        "bias_low": weakest(by("core_current")),
        "bias_high": strongest(by("core_current")),
    }


def misses(predictions, limits):
    """Return a line for every predicted figure that misses the specification's limit."""
    checks = [
        ("gbw", "gbw", 1e6, "MHz"),
        ("gbw_ceiling", "gbw", 1e6, "MHz"),
        ("slew_rise", "slew", 1e6, "V/us"),
        ("slew_fall", "slew", 1e6, "V/us"),
        ("supply_current", "supply_current", 1e-6, "uA"),
        ("phase_margin", "phase_margin", 1, "deg"),
        ("dc_gain", "gain_db", 1, "dB"),
    ]
    found = []
    for row, figure, scale, unit in checks:
        low, high = limits[row]
        for prediction in predictions:
            value = getattr(prediction, figure) / scale
            if (low is not None and value < low) or (high is not None and value > high):
                bound = f"at least {low:g}" if low is not None and value < low else f"at most {high:g}"
                found.append(f"{row}: {value:.3g} {unit} at {prediction.corner.name}, the limit is {bound}")
    return found


def report(sizes, found, predictions, limits):
    """Return the lines that `gusla size` prints after its progress."""
    lines = ["", "Devices (w per finger; currents at tt, 27 C)", "",
             f"{'Device':<7}{'Role':<32}{'Type':<6}{'W um':>8}{'w x fingers':>16}{'L um':>11}{'I uA':>9}"]
    for device in found:
        length = f"{device.l:g} x {device.series}" if device.series > 1 else f"{device.l:g}"
        lines.append(f"{device.name:<7}{device.role:<32}{device.type:<6}{device.total_width:>8.2f}"
                     f"{f'{device.w:g} x {device.fingers}':>16}{length:>11}{device.current * 1e6:>9.3f}")
    nominal = kit.resistor_value(RESISTOR_WIDTH, sizes.resistor_length, "nom", "tt", 27)
    capacitance = MILLER_UNITS * kit.mim_capacitance(sizes.mim_width, sizes.mim_width, "nom")
    lines += ["", "Passives (kit nominal, without wiring)", "",
              f"Cc  {capacitance * 1e12:.3f} pF, {MILLER_UNITS} MIM units of {sizes.mim_width:g} x "
              f"{sizes.mim_width:g} um",
              f"Rz  {sizes.nulling_units * nominal / 1e3:.2f} kohm, {sizes.nulling_units} res_high_po units of "
              f"{RESISTOR_WIDTH:g} x {sizes.resistor_length:g} um",
              f"Rb  {sizes.bias_units * nominal / 1e3:.2f} kohm, {sizes.bias_units} units of the same array"]

    # Predicted figures, the specification's corners first
    header = (f"{'Corner':<17}{'Ib uA':>7}{'I5 uA':>7}{'gm1 uS':>8}{'Gm2 uS':>8}{'Cc pF':>7}{'Rz kohm':>8}"
              f"{'GBW MHz':>8}{'Slew V/us':>10}{'Idd uA':>8}{'PM deg':>8}{'Gain dB':>8}{'Tail V':>8}{'M5 sat V':>9}")
    lines += ["", "Predicted figures (GBW is gm1/(2 pi Cc); Tail is the VSD left to the tail device at the "
              "input common mode, M5 sat its VDS(sat))", "", header]
    for crossing in (False, True):
        if crossing:
            lines += ["", "At the crossings of the specification's ranges", "", header]
        for prediction in predictions:
            if prediction.corner.crossing != crossing:
                continue
            lines.append(
                f"{prediction.corner.name:<17}{prediction.core_current * 1e6:>7.3f}{prediction.tail * 1e6:>7.2f}"
                f"{prediction.input_gm * 1e6:>8.1f}{prediction.output_gm * 1e6:>8.1f}"
                f"{prediction.miller * 1e12:>7.3f}{prediction.nulling / 1e3:>8.2f}{prediction.gbw / 1e6:>8.2f}"
                f"{prediction.slew / 1e6:>10.2f}{prediction.supply_current * 1e6:>8.1f}"
                f"{prediction.phase_margin:>8.1f}{prediction.gain_db:>8.1f}{prediction.tail_headroom:>8.2f}"
                f"{prediction.tail_vdsat:>9.2f}")

    # Binding corners
    binding = binding_corners(predictions)
    by_name = {prediction.corner.name: prediction for prediction in predictions}
    lines += ["", "Binding corners", "",
              f"least bias current      {binding['bias_low']}, {by_name[binding['bias_low']].core_current * 1e6:.3f} uA",
              f"greatest bias current   {binding['bias_high']}, "
              f"{by_name[binding['bias_high']].core_current * 1e6:.3f} uA",
              f"least slew              {binding['slew']}, {by_name[binding['slew']].slew / 1e6:.2f} V/us",
              f"greatest supply current {binding['supply_current']}, "
              f"{by_name[binding['supply_current']].supply_current * 1e6:.1f} uA",
              f"least GBW product       {binding['gbw_low']}, {by_name[binding['gbw_low']].gbw / 1e6:.2f} MHz",
              f"greatest GBW product    {binding['gbw_high']}, {by_name[binding['gbw_high']].gbw / 1e6:.2f} MHz",
              f"least phase margin      {binding['phase_margin']}, "
              f"{by_name[binding['phase_margin']].phase_margin:.1f} deg",
              f"least DC gain           {binding['dc_gain']}, {by_name[binding['dc_gain']].gain_db:.1f} dB"]
    return lines


def run_sizing(limits_path, crossings_path, out, log=print):
    """Size the op-amp, print the sizes and predictions, and write the sizes file if all rows are met."""
    sizes, corners, limits = size(limits_path, crossings_path, log)
    predictions = [predict(sizes, corner) for corner in corners]
    typical = next(prediction for prediction in predictions if prediction.corner.name == "tt")
    found = devices(sizes, typical)
    check_primitives(sizes, found)
    for line in report(sizes, found, predictions, limits):
        log(line)
    for line in offset_report(found, typical)[0]:
        log(line)

    # Refuse to write sizes whose predictions miss a row
    missed = misses(predictions, limits)
    if missed:
        log("")
        for line in missed:
            log(f"size: MISS {line}")
        raise SizingError(f"{len(missed)} predicted figures miss the specification, so {out} was not written")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizes_text(sizes, found, limits_path))
    log("")
    log(f"size: every predicted figure meets the specification at all {len(predictions)} corners; wrote {out}")
    return 0
