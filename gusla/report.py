# Op-amp worst-corner and mismatch reports

import csv
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Name the rows that the report reduces on their own
PHASE_MARGIN_ROW = "phase_margin"
SWING_LOW_ROW = "swing_low"
SWING_HIGH_ROW = "swing_high"

# Read the columns that signoff writes to spec/values.csv
COLUMNS = ("row", "where", "value", "unit", "netlist")

# Split a place into its corner and the rest: "ss_hot ramp=1u", "tt sample 3", "tt, sigma of 40 samples"
PLACE = re.compile(r"^([^\s,]+),?\s*(.*)$")
SAMPLE = re.compile(r"^(?:(.+) )?sample (\d+)$")
STATISTIC = re.compile(r"^(\S+) of (\d+) samples$")

# Hold signoff's statistic and the one worked from the run logs to the logs' six printed digits
STATISTIC_TOLERANCE = 1e-5


class ReportError(Exception):
    """An input that the report can't use, named with its file and, where it has one, its line."""


@dataclass(frozen=True)
class Spec:
    """One [[spec]] row of a limits file."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    samples: int
    statistic: str
    corners: tuple
    about: str
    path: Path

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed(self):
        return self.figure.split(".", 1)[-1]

    def margin(self, value):
        """Return how far a value lies inside the limits, negative past one."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        return f"at most {self.maximum:g}"


@dataclass(frozen=True)
class Limits:
    """The corners, rows and benches that a sign-off configuration and its includes hold."""

    config: Path
    files: tuple
    corners: dict
    specs: tuple
    benches: frozenset

    def spec(self, name):
        for spec in self.specs:
            if spec.name == name:
                return spec
        raise ReportError(f"{self.config}: no row {name} in {', '.join(str(path) for path in self.files)}")

    def required(self):
        """Return the binding rows whose bench the configuration runs."""
        return [spec for spec in self.specs if not spec.stretch and spec.bench in self.benches]


@dataclass(frozen=True)
class Value:
    """One line of values.csv, with its place split into corner and condition."""

    row: str
    where: str
    corner: str
    condition: str
    value: float
    unit: str
    netlist: str
    path: Path
    line: int

    @property
    def origin(self):
        return f"{self.path}:{self.line}"


@dataclass(frozen=True)
class Worst:
    """The worst value of one row over the corners, or None where it was not measured."""

    spec: Spec
    value: Value | None

    @property
    def margin(self):
        return None if self.value is None else self.spec.margin(self.value.value)

    def status(self):
        if self.value is None:
            found = "not measured"
        else:
            found = "met" if self.margin >= 0 else "missed"
        return f"{found} (stretch)" if self.spec.stretch else found


@dataclass(frozen=True)
class Swing:
    """The output range left at one place after the larger of the two swing margins."""

    swing: float
    vdd: float
    side: str
    low: Value
    high: Value

    @property
    def where(self):
        return self.low.where


@dataclass(frozen=True)
class Summary:
    """Mean, sample sigma and worst sample of one row measured on mismatch samples."""

    spec: Spec
    corner: str
    netlist: str
    names: tuple
    values: tuple
    source: str
    statistic: str = ""
    stated: float | None = None

    @property
    def count(self):
        return len(self.values)

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def worst(self):
        """Return the sample of largest magnitude, signed, with its name; the first of equals."""
        index = max(range(len(self.values)), key=lambda number: abs(self.values[number]))
        return self.values[index], self.names[index]


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: can't read it ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: not valid TOML: {error}") from None


def read_spec(entry, path):
    """Read one [[spec]] entry, refusing one without a name, a BENCH.NAME figure or a limit."""
    name = entry.get("name")
    figure = entry.get("figure", "")
    if not name:
        raise ReportError(f"{path}: a [[spec]] entry has no name")
    if "." not in figure:
        raise ReportError(f"{path}: row {name} has figure {figure!r}, not BENCH.NAME")
    if "min" not in entry and "max" not in entry:
        raise ReportError(f"{path}: row {name} has neither min nor max")
    try:
        minimum = float(entry["min"]) if "min" in entry else None
        maximum = float(entry["max"]) if "max" in entry else None
    except (TypeError, ValueError):
        raise ReportError(f"{path}: row {name} has a limit that is not a number") from None
    return Spec(name=name, figure=figure, minimum=minimum, maximum=maximum, unit=entry.get("unit", ""),
                stretch=bool(entry.get("stretch", False)), samples=int(entry.get("samples", 0)),
                statistic=entry.get("statistic", ""), corners=tuple(entry.get("corners", ())),
                about=entry.get("about", ""), path=Path(path))


def read_config(config, root=None):
    """Read a sign-off configuration or limits file and every file it includes.

    Include paths are taken from the project's root, the working folder unless root is given,
    as signoff takes them.  A corner or row named twice is refused, since signoff lets no
    included file override another.
    """
    root = Path.cwd() if root is None else Path(root)
    files, corners, specs, benches = [], {}, [], set()
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if path in files:
            continue
        files.append(path)
        data = read_toml(path)

        # Follow the includes
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(Path(name) if Path(name).is_absolute() else root / name)

        # Collect the corners with their supplies
        for entry in data.get("corner", []):
            name = entry.get("name")
            if not name or "vdd" not in entry:
                raise ReportError(f"{path}: a [[corner]] entry lacks its name or vdd")
            if name in corners:
                raise ReportError(f"{path}: corner {name} is named twice")
            try:
                corners[name] = float(entry["vdd"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: corner {name} has a vdd that is not a number") from None

        # Collect the rows and the benches
        for entry in data.get("spec", []):
            spec = read_spec(entry, path)
            if any(known.name == spec.name for known in specs):
                raise ReportError(f"{path}: row {spec.name} is named twice")
            specs.append(spec)
        benches.update(entry.get("name", "") for entry in data.get("bench", []))

    if not corners:
        raise ReportError(f"{config}: no [[corner]] entries in {', '.join(str(path) for path in files)}")
    return Limits(config=Path(config), files=tuple(files), corners=corners, specs=tuple(specs),
                  benches=frozenset(benches))


def read_values(path):
    """Read values.csv, refusing a missing file or column, an empty field and a value that is no number."""
    path = Path(path)
    try:
        handle = path.open(newline="")
    except OSError as error:
        raise ReportError(f"{path}: can't read the values ({error.strerror})") from None
    values = []
    with handle:
        # Check the header
        reader = csv.DictReader(handle)
        header = reader.fieldnames
        if not header:
            raise ReportError(f"{path}:1: empty file, no header {','.join(COLUMNS)}")
        for column in COLUMNS:
            if column not in header:
                raise ReportError(f"{path}:1: no column {column!r}; the header reads {','.join(header)!r}, "
                                  f"signoff writes {','.join(COLUMNS)}")

        # Read each line, its place split into corner and condition
        for entry in reader:
            line = reader.line_num
            if None in entry or any(entry[column] is None for column in COLUMNS):
                raise ReportError(f"{path}:{line}: {len(header)} fields expected")
            for column in ("row", "where", "unit", "netlist"):
                if not entry[column].strip():
                    raise ReportError(f"{path}:{line}: empty {column}")
            text = entry["value"].strip()
            try:
                number = float(text)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise ReportError(f"{path}:{line}: value {text!r} of row {entry['row']} at {entry['where']} "
                                  f"is not a number")
            corner, condition = PLACE.match(entry["where"].strip()).groups()
            values.append(Value(row=entry["row"].strip(), where=entry["where"].strip(), corner=corner,
                                condition=condition, value=number, unit=entry["unit"].strip(),
                                netlist=entry["netlist"].strip(), path=path, line=line))
    if not values:
        raise ReportError(f"{path}: holds a header and no values")
    return values


def check_known(values, limits):
    """Refuse a value whose corner or row the limits lack, or whose unit differs from its row's."""
    files = ", ".join(str(path) for path in limits.files)
    units = {spec.name: spec.unit for spec in limits.specs}
    for value in values:
        if value.corner not in limits.corners:
            raise ReportError(f"{value.origin}: corner {value.corner!r} is not a corner of {files} "
                              f"({', '.join(limits.corners)})")
        if value.row not in units:
            raise ReportError(f"{value.origin}: row {value.row!r} is not a row of {files}")
        if units[value.row] and value.unit != units[value.row]:
            raise ReportError(f"{value.origin}: row {value.row} is in {value.unit!r}, the limits give "
                              f"{units[value.row]!r}")


def check_required(values, limits):
    """Refuse values that lack a binding row of a bench the configuration runs, or one of its corners."""
    path = values[0].path
    for spec in limits.required():
        corners = {value.corner for value in values if value.row == spec.name}
        if not corners:
            raise ReportError(f"{path}: no row {spec.name} ({spec.figure}), which {spec.path} requires "
                              f"of bench {spec.bench}")
        if spec.samples:
            continue
        for corner in spec.corners or limits.corners:
            if corner not in corners:
                raise ReportError(f"{path}: row {spec.name} has no value at corner {corner}")


def load(config, values_path, root=None):
    """Read the limits and the values, and check every value against the limits."""
    limits = read_config(config, root)
    values = read_values(values_path)
    check_known(values, limits)
    check_required(values, limits)
    return limits, values


def row_values(values, name):
    found = [value for value in values if value.row == name]
    if not found:
        raise ReportError(f"{values[0].path}: no row {name}")
    return found


def worst_of(spec, values):
    """Return the worst value of a row over its corners: least margin, the first of equals."""
    found = [value for value in values if value.row == spec.name]
    if not found:
        return Worst(spec, None)
    return Worst(spec, min(found, key=lambda value: spec.margin(value.value)))


def worst_rows(values, limits):
    """Return the worst value of every row of the limits, stretch rows included."""
    return [worst_of(spec, values) for spec in limits.specs]


def worst_phase_margin(values):
    """Return the least phase margin over the corners, the first of equals."""
    return min(row_values(values, PHASE_MARGIN_ROW), key=lambda value: value.value)


def place_vdd(value, limits):
    """Return the supply of a value's place: a vdd= in its condition, else its corner's."""
    for word in value.condition.split():
        if word.startswith("vdd="):
            try:
                return float(word[len("vdd="):])
            except ValueError:
                raise ReportError(f"{value.origin}: {word!r} is not a supply in volts") from None
    return limits.corners[value.corner]


def swings(values, limits):
    """Return the output range at each place: vdd less twice the larger of the low and high margins."""
    lows = row_values(values, SWING_LOW_ROW)
    highs = {(value.where, value.netlist): value for value in row_values(values, SWING_HIGH_ROW)}
    found = []
    for low in lows:
        high = highs.pop((low.where, low.netlist), None)
        if high is None:
            raise ReportError(f"{low.origin}: row {SWING_HIGH_ROW} has no value at {low.where} on the {low.netlist}")
        margin = max(low.value, high.value)
        side = "low" if low.value > high.value else "high" if high.value > low.value else "low and high"
        vdd = place_vdd(low, limits)
        found.append(Swing(swing=vdd - 2 * margin, vdd=vdd, side=side, low=low, high=high))
    if highs:
        high = next(iter(highs.values()))
        raise ReportError(f"{high.origin}: row {SWING_LOW_ROW} has no value at {high.where} on the {high.netlist}")
    return found


def least_swing(values, limits):
    """Return the least output range over the places, the first of equals."""
    return min(swings(values, limits), key=lambda swing: swing.swing)


def log_samples(spec, statistic, values_path):
    """Read a statistic row's samples from the run logs beside values.csv.

    signoff writes only the statistic of a row with one, so each sample's figure is read from
    spec/BENCH/CORNER_sample_N/run.log, where the deck printed it as "name = number".
    """
    match = STATISTIC.match(statistic.condition)
    count = int(match.group(2))
    printed = re.compile(rf"^{re.escape(spec.printed)} *= *(\S+)\s*$", re.M)
    names, numbers = [], []
    for number in range(1, count + 1):
        log = Path(values_path).parent / spec.bench / f"{statistic.corner}_sample_{number}" / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise ReportError(f"{log}: can't read sample {number} of {count} of row {spec.name} "
                              f"({error.strerror})") from None
        found = printed.findall(text)
        if len(found) != 1:
            raise ReportError(f"{log}: prints {spec.printed} {len(found)} times, not once")
        try:
            sample = float(found[0])
        except ValueError:
            sample = math.nan
        if not math.isfinite(sample):
            raise ReportError(f"{log}: {spec.printed} = {found[0]!r} is not a number")
        names.append(f"{statistic.corner} sample {number}")
        numbers.append(sample)
    return names, numbers


def recomputed(name, samples):
    """Return a statistic of the samples as signoff states it, or None for one not worked here."""
    if name == "mean":
        return statistics.fmean(samples)
    if name == "sigma":
        return statistics.stdev(samples)
    if name == "sigma/mean":
        return statistics.stdev(samples) / statistics.fmean(samples)
    return None


def mismatch_summary(values_path, limits):
    """Summarise every row measured on samples in the values.csv of a samples run."""
    values = read_values(values_path)
    check_known(values, limits)

    # Group the samples and statistics by row, corner and netlist
    # Keep a sample's condition, such as a ramp, in its place, so that each condition is summarised apart
    groups = {}
    for value in values:
        sample = SAMPLE.match(value.condition)
        if sample:
            place = " ".join(filter(None, (value.corner, sample.group(1))))
        elif STATISTIC.match(value.condition):
            place = value.corner
        else:
            continue
        groups.setdefault((value.row, place, value.netlist), []).append(value)
    if not groups:
        raise ReportError(f"{values_path}: no row measured on samples; run signoff sim with --samples")

    summaries = []
    for (row, corner, netlist), group in groups.items():
        spec = limits.spec(row)
        samples = [value for value in group if SAMPLE.match(value.condition)]
        stated = [value for value in group if STATISTIC.match(value.condition)]
        if len(stated) > 1:
            raise ReportError(f"{stated[1].origin}: a second statistic of row {row} at {corner}")

        # Take the samples from values.csv, or from the run logs where signoff wrote only the statistic
        if samples:
            names = [value.where for value in samples]
            numbers = [value.value for value in samples]
            source = str(values_path)
        else:
            names, numbers = log_samples(spec, stated[0], values_path)
            source = f"the run logs {Path(values_path).parent / spec.bench}/{corner}_sample_N/run.log"
        if len(numbers) < 2:
            raise ReportError(f"{values_path}: row {row} has {len(numbers)} sample at {corner}; a sigma needs two")

        # Check the samples against signoff's own statistic
        statistic, figure = "", None
        if stated:
            statistic, figure = STATISTIC.match(stated[0].condition).group(1), stated[0].value
            worked = recomputed(statistic, numbers)
            if worked is not None and not math.isclose(worked, figure, rel_tol=STATISTIC_TOLERANCE, abs_tol=1e-12):
                raise ReportError(f"{stated[0].origin}: signoff's {statistic} {figure:.6g} of row {row} differs from "
                                  f"{worked:.6g}, worked from {source}")
        summaries.append(Summary(spec=spec, corner=corner, netlist=netlist, names=tuple(names),
                                 values=tuple(numbers), source=source, statistic=statistic, stated=figure))
    return summaries


def mismatch_report(summaries, values_path, run):
    """Return the markdown text of the mismatch summary of a run, named by its commit and command."""
    lines = ["# Op-amp mismatch summary", "",
             f"Generated by `gusla report --mc` from {run}. Do not edit.", "",
             f"Read from `{values_path}`. Sigma is the sample standard deviation (divided by N - 1); "
             "the worst sample is the one of largest magnitude, with its sign.", "",
             "| Row | Figure | Corner | Netlist | Samples | Mean | Sigma | Worst sample | Which | Unit | Limit |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        worst, name = summary.worst
        spec = summary.spec
        limit = f"{spec.statistic or 'every sample'} {spec.limit_text()}" + (" (stretch)" if spec.stretch else "")
        lines.append(f"| {spec.name} | {spec.figure} | {summary.corner} | {summary.netlist} | {summary.count} | "
                     f"{summary.mean:.4g} | {summary.sigma:.4g} | {worst:.4g} | {name} | {spec.unit} | {limit} |")
    lines.append("")
    for summary in summaries:
        line = f"- {summary.spec.name}: samples from {summary.source}"
        if summary.statistic:
            checked = "agrees" if recomputed(summary.statistic, summary.values) is not None else "not worked here"
            line += f"; signoff's {summary.statistic} {summary.stated:.6g} ({checked})"
        lines.append(line + ".")
    return "\n".join(lines) + "\n"


def write_mismatch_report(summaries, values_path, out, run):
    """Write the markdown mismatch summary and return its path."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(mismatch_report(summaries, values_path, run))
    return out


def table_text(worsts):
    """Return the worst-corner table as aligned columns."""
    rows = [("row", "figure", "limit", "worst", "unit", "where", "netlist", "margin", "status")]
    for worst in worsts:
        spec, value = worst.spec, worst.value
        if value is None:
            found = ("-", spec.unit, "-", "-", "-")
        else:
            found = (f"{value.value:.6g}", spec.unit, value.where, value.netlist, f"{worst.margin:.6g}")
        rows.append((spec.name, spec.figure, spec.limit_text(), *found, worst.status()))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


def print_report(config, values_path):
    """Print the worst-corner table, the worst phase margin and the least swing; return 1 on a binding miss."""
    limits, values = load(config, values_path)
    worsts = worst_rows(values, limits)
    margin = worst_phase_margin(values)
    swing = least_swing(values, limits)

    # Print the table and the two reductions
    print(f"gusla report: {values_path} ({len(values)} values) against {config}, corners {', '.join(limits.corners)}")
    print(table_text(worsts))
    spec = limits.spec(PHASE_MARGIN_ROW)
    print(f"worst phase margin: {margin.value:.6g} {margin.unit} at {margin.where} on the {margin.netlist} "
          f"({spec.limit_text()})")
    print(f"least swing: {swing.swing:.6g} V at {swing.where}, set by the {swing.side} side "
          f"(vdd {swing.vdd:g} V, low margin {swing.low.value:.6g} V, high margin {swing.high.value:.6g} V)")

    # Count the binding misses
    missed = [worst.spec.name for worst in worsts if not worst.spec.stretch and worst.status() == "missed"]
    if missed:
        print(f"gusla report: {len(missed)} binding rows missed: {', '.join(missed)}")
        return 1
    return 0


def run_mismatch(config, values_path, out, run):
    """Write the mismatch summary of a samples run and print its rows."""
    limits = read_config(config)
    summaries = mismatch_summary(values_path, limits)
    path = write_mismatch_report(summaries, values_path, out, run)
    for summary in summaries:
        worst, name = summary.worst
        print(f"{summary.spec.name} at {summary.corner}: {summary.count} samples, mean {summary.mean:.4g}, "
              f"sigma {summary.sigma:.4g} (N - 1), worst {worst:.4g} {summary.spec.unit} at {name}")
    print(f"gusla report: wrote {path} from {values_path}")
    return 0
