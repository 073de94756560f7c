# Spacing between cells

import json
import math
import sys
import time
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as kdb

from gusla import tech
from gusla.primitive import box_in_units, label_layers, number_text
from gusla.primitives.mim import MimArray
from gusla.primitives.mos import Mos
from gusla.primitives.resistor import ResistorArray
from gusla.studies.scratch import StudyError, run_signoff

# Use cells of the op-amp's own sizes
NEIGHBOURS = {
    "nfet": Mos("nfet", 1.7, 1, 2),
    "pfet": Mos("pfet", 4.1, 1, 2),
    "resistor": ResistorArray(1.41, 6.7, (("RZ", 2), ("RB", 2)), 1),
    "mim": MimArray(11.03, 11.03, 2, 1),
}
TRANSISTORS = ("nfet", "pfet")
CELL_WORDS = {"nfet": "nfet", "pfet": "pfet", "resistor": "resistor array", "mim": "MIM array"}

# Tie the bodies as the op-amp does, n-wells on VDD and ptap rings on VSS
BODY_PORT = "B"
BODY_NETS = {"nfet": "VSS", "pfet": "VDD", "resistor": "VSS"}

# Place the neighbour on one side of the reference, aligned with its left or bottom edge
DIRECTIONS = ("left", "right", "above", "below")
OPPOSITE = {"left": "right", "right": "left", "above": "below", "below": "above"}
TOUCHING = "touching"

# Name the gaps of the study in um
VERTICAL_GAPS = (0, 0.3, 0.5, 0.8, 1.0, 1.5, 2.0)
PASSIVE_GAPS = (0, 0.5, 0.8, 1.0, 1.5, 2.0)
PFET_GAPS = (TOUCHING, 0.5, 1.0, 1.5, 2.0)
NFET_GAPS = (TOUCHING, 0.5, 1.0)

# Name the scratch run, whose report signoff writes under build/signoff/NAME
CONFIG_NAME = "spacing"


class SpacingError(StudyError):
    """A trial that the study can't build or read, named with its trial or file."""


def gap_text(gap):
    """Write a gap for a trial's name."""
    return TOUCHING if gap == TOUCHING else "g" + number_text(gap)


def gap_words(gap):
    """Write a gap for the table."""
    return "rings touching" if gap == TOUCHING else f"{gap:g} um"


def gap_order(gap):
    """Sort touching rings before every gap, since their extents overlap."""
    return -math.inf if gap == TOUCHING else gap


@dataclass(frozen=True)
class Trial:
    """One cell, the neighbour, placed on one side of a reference cell at a gap in um between their extents.

    A gap of TOUCHING overlaps the extents so that the two tap rings' outer edges meet.
    """

    neighbour: str
    direction: str
    reference: str
    gap: object

    def __post_init__(self):
        for field in ("neighbour", "reference"):
            value = getattr(self, field)
            if value not in NEIGHBOURS:
                raise ValueError(f"{field} = {value!r} is unknown: allowed {', '.join(NEIGHBOURS)}")
        if self.direction not in DIRECTIONS:
            raise ValueError(f"direction = {self.direction!r} is unknown: allowed {', '.join(DIRECTIONS)}")
        if self.gap == TOUCHING:
            return
        allowed = f"{TOUCHING!r} or a number of um from 0 on the {tech.GRID} um grid"
        if isinstance(self.gap, bool) or not isinstance(self.gap, (int, float)) or not math.isfinite(self.gap):
            raise ValueError(f"gap = {self.gap!r} is not a gap: allowed {allowed}")
        if self.gap < 0:
            raise ValueError(f"gap = {self.gap!r} is negative: allowed {allowed}")
        if abs(tech.snap(self.gap) - self.gap) > 1e-9:
            raise ValueError(f"gap = {self.gap!r} is off the grid: allowed {allowed}")

    @property
    def name(self):
        return f"{self.neighbour}_{self.direction}_{self.reference}_{gap_text(self.gap)}"

    @property
    def pair(self):
        return self.neighbour, self.direction, self.reference

    @property
    def words(self):
        return pair_words(self.pair)


def pair_words(pair):
    """Write a pair of neighbours and their direction for the table."""
    neighbour, direction, reference = pair
    side = f"{direction} of" if direction in ("left", "right") else direction
    return f"{CELL_WORDS[neighbour]} {side} {CELL_WORDS[reference]}"


def study_trials():
    """Return every trial of the study, grouped by pair in the table's order."""
    trials = []
    for direction in ("above", "below"):
        trials += [Trial("nfet", direction, "pfet", gap) for gap in VERTICAL_GAPS]
    for passive in ("resistor", "mim"):
        for transistor in TRANSISTORS:
            for direction in DIRECTIONS:
                trials += [Trial(transistor, direction, passive, gap) for gap in PASSIVE_GAPS]
    trials += [Trial("mim", direction, "resistor", gap) for direction in DIRECTIONS for gap in PASSIVE_GAPS]
    trials += [Trial("pfet", "above", "pfet", gap) for gap in PFET_GAPS]
    trials += [Trial("nfet", "above", "nfet", gap) for gap in NFET_GAPS]
    return trials


# Place the two cells

@cache
def drawing_of(name):
    """Return the drawing of a neighbour by name, drawn once."""
    return NEIGHBOURS[name].drawing()


def tap_margin(name, side):
    """Return the distance in um from a cell's extent to the outer edge of its tap ring on one side."""
    drawing = drawing_of(name)
    if tech.TAP not in drawing.shapes:
        raise ValueError(f"{name} has no tap ring, so its ring can't touch another: use a gap")
    extent, tap = drawing.extent(), drawing.extent([tech.TAP])
    return {"left": tap.left - extent.left, "right": extent.right - tap.right,
            "below": tap.bottom - extent.bottom, "above": extent.top - tap.top}[side]


def placement(trial):
    """Return the neighbour's origin (x, y) in um with the reference at the origin, and the gap between extents.

    Touching rings give a negative gap, the overlap of the two extents.
    """
    reference, neighbour = drawing_of(trial.reference).extent(), drawing_of(trial.neighbour).extent()
    gap = trial.gap
    if gap == TOUCHING:
        gap = -(tap_margin(trial.reference, trial.direction) + tap_margin(trial.neighbour, OPPOSITE[trial.direction]))

    # Put the neighbour's facing edge one gap from the reference's, its other edge aligned
    x, y = {"right": (reference.right + gap, reference.bottom),
            "left": (reference.left - neighbour.width - gap, reference.bottom),
            "above": (reference.left, reference.top + gap),
            "below": (reference.left, reference.bottom - neighbour.height - gap)}[trial.direction]
    return tech.snap(x - neighbour.left), tech.snap(y - neighbour.bottom), round(gap, 3)


def label_body(layout, top, name, x, y):
    """Label a cell's body ring with its net on met1 drawn in the top cell."""
    net = BODY_NETS.get(name)
    if net is None:
        return
    drawing = drawing_of(name)
    box = next(box for port, layer, box in drawing.pins if port == BODY_PORT).moved(x, y)
    shape = box_in_units(box, 1 / layout.dbu)
    pin_layer, text_layer = label_layers(tech.MET1)
    top.shapes(layout.layer(*tech.MET1)).insert(shape)
    top.shapes(layout.layer(*pin_layer)).insert(shape)
    centre = shape.center()
    top.shapes(layout.layer(*text_layer)).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))


def trial_layout(trial):
    """Return a klayout.db layout whose top cell holds the reference at the origin and the neighbour beside it."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    x, y, _ = placement(trial)

    # Draw each cell once, and place it as an instance of the top cell
    cells = {}
    for name in (trial.reference, trial.neighbour):
        if name not in cells:
            cells[name] = NEIGHBOURS[name].draw(layout)
    top = layout.create_cell(trial.name)
    for name, (left, bottom) in ((trial.reference, (0, 0)), (trial.neighbour, (x, y))):
        offset = kdb.Trans(round(left / layout.dbu), round(bottom / layout.dbu))
        top.insert(kdb.CellInstArray(cells[name].cell_index(), offset))
        label_body(layout, top, name, left, bottom)
    return layout


def write_trial(trial, folder):
    """Write a trial's GDS under folder/gds and return its path."""
    path = Path(folder) / "gds" / f"{trial.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "gusla"
    trial_layout(trial).write(str(path), options)
    return path


# Run signoff's DRC and read its report

def config_text(trials, folder, name=CONFIG_NAME):
    """Return a scratch sign-off configuration that lists the trials as cells of an analog library."""
    listed = "\n".join(f'  "{trial.name}",' for trial in trials)
    return f"""# Generated by `gusla spacing`. Do not edit.
# A scratch configuration for signoff's DRC on the trials of the spacing study.

kind = "analog"
kit = "sky130"
name = "{name}"

[library]
cells = [
{listed}
]
layout = "{Path(folder) / 'gds'}/{{cell}}.gds"
"""


def run_drc(config, log, name=CONFIG_NAME, root="."):
    """Run signoff's DRC on a configuration from the project's root, copy its output to a log, and return the report."""
    report = Path(root) / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)

    # Refuse a configuration that signoff could not read, which it marks with exit status 2
    run_signoff(config, ["signoff", "run", str(config), "--only", "drc"], log, root, allowed=(0, 1))
    return report


@dataclass(frozen=True)
class Result:
    """The DRC result of one trial: clean, or the rules that failed."""

    clean: bool
    rules: tuple = ()


def rule_of(item, trial):
    """Return the rule of a failed item, the part of its name after the trial, else its text."""
    rule = item["name"][len(trial.name) + 1:]
    return rule or item.get("text", "no rule named")


def read_results(report, trials):
    """Return {trial name: Result} from a signoff report, or raise SpacingError naming what is missing."""
    try:
        data = json.loads(Path(report).read_text())
    except OSError as error:
        raise SpacingError(f"{report}: can't read signoff's report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SpacingError(f"{report}: is not JSON ({error.msg} at line {error.lineno})") from None
    try:
        items = data["checks"]["drc"]["items"]
        named = [(item["name"], item["status"], item) for item in items]
    except (KeyError, TypeError):
        raise SpacingError(f"{report}: holds no drc items with a name and a status") from None

    # Take each trial's items, its own name or its name and a rule
    results = {}
    for trial in trials:
        own = [(status, item) for name, status, item in named
               if name == trial.name or name.startswith(trial.name + "/")]
        if not own:
            raise SpacingError(f"{trial.name}: {report} holds no DRC result")
        for status, item in own:
            if status not in ("pass", "fail"):
                raise SpacingError(f"{trial.name}: DRC did not judge the trial: {status}: {item.get('text', '')}")
        rules = sorted({rule_of(item, trial) for status, item in own if status == "fail"})
        results[trial.name] = Result(not rules, tuple(rules))
    return results


# Pick the least clean gap of each pair

@dataclass(frozen=True)
class Row:
    """One pair's line of the table.

    least_clean is the least gap from which every wider trial is clean, or None when the widest
    fails.  also_clean holds the clean gaps below it, failures (rule, gaps) what failed below it,
    and tried every gap of the pair from the least.
    """

    pair: tuple
    least_clean: object
    also_clean: tuple
    failures: tuple
    tried: tuple

    def cells(self):
        """Return the table's cells: neighbours, gaps tried, least clean gap, also clean, fails below it."""
        if self.least_clean is None:
            least = f"none up to {gap_words(self.tried[-1])}"
        else:
            least = gap_words(self.least_clean)
        failed = ", ".join(f"{rule} ({', '.join(gap_words(gap) for gap in gaps)})" for rule, gaps in self.failures)
        tried = ", ".join(TOUCHING if gap == TOUCHING else f"{gap:g}" for gap in self.tried)
        return (pair_words(self.pair), tried, least, ", ".join(gap_words(gap) for gap in self.also_clean), failed)


def pick(trials, results):
    """Return the Row of one pair's trials from their results, or raise SpacingError."""
    if not trials:
        raise SpacingError("no trials to pick from")
    pairs = {trial.pair for trial in trials}
    if len(pairs) != 1:
        raise SpacingError(f"trials of {len(pairs)} pairs given, not one")
    gaps = [gap_order(trial.gap) for trial in trials]
    if len(set(gaps)) != len(gaps):
        raise SpacingError(f"{trials[0].words}: two trials at one gap")
    for trial in trials:
        if trial.name not in results:
            raise SpacingError(f"{trial.name}: no DRC result")

    # Walk down from the widest gap while the trials stay clean
    ordered = sorted(trials, key=lambda trial: gap_order(trial.gap))
    first_clean = len(ordered)
    while first_clean > 0 and results[ordered[first_clean - 1].name].clean:
        first_clean -= 1
    least = ordered[first_clean].gap if first_clean < len(ordered) else None

    # Gather what was clean and what failed below that gap
    below = ordered[:first_clean]
    also_clean = tuple(trial.gap for trial in below if results[trial.name].clean)
    failures = {}
    for trial in below:
        for rule in results[trial.name].rules:
            failures.setdefault(rule, []).append(trial.gap)
    return Row(ordered[0].pair, least, also_clean, tuple((rule, tuple(gaps)) for rule, gaps in failures.items()),
               tuple(trial.gap for trial in ordered))


def grouped(trials):
    """Return the trials grouped by pair, in the order of their first trial."""
    groups = {}
    for trial in trials:
        groups.setdefault(trial.pair, []).append(trial)
    return list(groups.values())


def table_text(rows):
    """Return the rows as a plain text table."""
    header = ("Neighbours", "Gaps tried, um", "Least clean gap", "Also clean", "Fails below it")
    lines = [header] + [row.cells() for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines) + "\n"


def run_spacing(out):
    """Build every trial, run signoff's DRC one pair at a time, and print and write the table."""
    out = Path(out)
    trials = study_trials()
    groups = grouped(trials)
    started = time.monotonic()
    print(f"gusla spacing: {len(trials)} trials of {len(groups)} pairs into {out}/", flush=True)

    # Build and check each pair's trials in one signoff run
    rows = []
    for number, group in enumerate(groups, start=1):
        for trial in group:
            write_trial(trial, out)
        config = out / f"{CONFIG_NAME}.toml"
        config.write_text(config_text(group, out))
        log = out / "logs" / f"{'_'.join(group[0].pair)}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        try:
            results = read_results(run_drc(config, log), group)
            row = pick(group, results)
        except StudyError as error:
            print(f"[{number}/{len(groups)}] {group[0].words}: FAILED: {error}", file=sys.stderr, flush=True)
            return 1
        rows.append(row)
        _, _, least, _, failed = row.cells()
        print(f"[{number}/{len(groups)}] {group[0].words}: least clean gap {least}"
              f"{', failed below it ' + failed if failed else ''} ({time.monotonic() - started:.0f} s)", flush=True)

    # Print the table and keep a copy beside the trials
    table = table_text(rows)
    path = out / "table.txt"
    path.write_text("# Generated by `gusla spacing` from signoff's DRC of the trials in gds/. Do not edit.\n"
                    + table)
    print(table, end="")
    print(f"gusla spacing: {len(trials)} trials in {time.monotonic() - started:.0f} s, table in {path}")
    return 0
