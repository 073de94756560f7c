# Op-amp wiring budgets study

import csv
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from gusla.blocks.netlist import SizesError
from gusla.blocks.wiring import NODES
from gusla.studies.netlist import Netlist, study_netlist
from gusla.studies.scratch import (DEFAULT_OPAMP_CONFIG, InputError, StudyError, bench_figures, collect, limit_corners,
                                   print_rows, project_decks, read_project, scratch_netlist)

# Run the benches of the rows that wiring moves, with the figures that each prints
BENCH_FIGURES = {"loop": ("dc_gain_db", "gbw_mhz", "pm_deg"), "step": ("slew_rise_v_per_us", "slew_fall_v_per_us")}

# Run the corners that bind the phase margin, the GBW ceiling and the slew rate
CORNERS = ("ff_cold", "ff_hot", "ss_cold")

# Add these capacitances in fF to VSS, on one node at a time, up to the sizing's allowance on OUT
ADDED_FF = (25, 50, 100)

# Print these figures at one corner each, beside every row's worst
SHOWN = (("pm ff_cold", "pm_deg", "ff_cold"), ("pm ff_hot", "pm_deg", "ff_hot"),
         ("rise ss_cold", "slew_rise_v_per_us", "ss_cold"), ("fall ss_cold", "slew_fall_v_per_us", "ss_cold"))

# Name the added capacitors apart from every element of the block
CAPACITOR_PREFIX = "Cwiring_"

# Name the case of the bare netlist and the one of every node at its budget
BARE = ()
COMMITTED = "committed"


@dataclass(frozen=True)
class Row:
    """One row of the specification that the study holds each case to, with its one limit."""

    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None

    def meets(self, value):
        """Return whether a value meets the row's limit, the limit itself included."""
        if self.low is not None:
            return value >= self.low
        return value <= self.high

    def worst(self, values):
        """Return (corner, value) of the worst of {corner: value}, least under a min and greatest under a max."""
        if not values:
            raise StudyError(f"{self.name}: no values to judge")
        pick = min if self.low is not None else max
        corner = pick(values, key=values.get)
        return corner, values[corner]

    def limit(self):
        """Return the row's limit as text."""
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


# Read the specification and the project

def bench_rows(project_config, root):
    """Return the binding rows that the study's benches print, leaving out those held on mismatch samples."""
    project = read_project(project_config, root)
    includes = project.get("include", [])
    specs = []
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_project(include, root).get("spec", [])
    rows = []
    for spec in specs:
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench not in BENCH_FIGURES or spec.get("stretch"):
            continue
        name = spec.get("name", spec.get("figure"))
        if figure not in BENCH_FIGURES[bench]:
            raise InputError(f"{name}: the {bench} bench prints {', '.join(BENCH_FIGURES[bench])}, not {figure}")

        # Leave out the rows held on mismatch samples, since the study runs the nominal netlist alone
        if "samples" in spec:
            continue

        # Refuse rows that need conditions that the study doesn't run
        extra = sorted({"at", "corners", "statistic"} & set(spec))
        if extra:
            raise InputError(f"{name}: the study can't run a row with {', '.join(extra)}")
        if ("min" in spec) == ("max" in spec):
            both = "both" if "min" in spec else "neither"
            raise InputError(f"{name}: the study reads rows with one of min and max, not {both}")
        rows.append(Row(name, bench, figure, spec.get("min"), spec.get("max")))
    missing = [bench for bench in BENCH_FIGURES if not any(row.bench == bench for row in rows)]
    if missing:
        raise InputError(f"{project_config}: its limits hold no binding row of the bench {', '.join(missing)}")
    return rows


def bench_decks(project_config, root):
    """Return {bench: deck} of the study's benches from the project's configuration."""
    return project_decks(project_config, root, BENCH_FIGURES)


# Write and run the cases

def wiring_netlist(text, block, added):
    """Return the netlist with a capacitor to VSS in the block's subcircuit for each (net, fF) of added."""
    nets = {net for instance in block.instances() for net in instance.nets}
    netlist = Netlist(text)
    _, end = netlist.span(block.name)
    lines = []
    for net, capacitance in added:
        if net not in nets:
            raise InputError(f"the op-amp has no net {net}: it has {' '.join(sorted(nets))}")
        if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not capacitance > 0:
            raise InputError(f"{net}: an added capacitance of {capacitance!r} fF; allowed numbers above 0")
        name = f"{CAPACITOR_PREFIX}{net}"
        if any(line.split()[:1] == [name] for line in netlist.lines + lines):
            raise InputError(f"the netlist already holds an element {name}")
        lines.append(f"{name} {net} VSS {capacitance:g}f")
    netlist.lines[end:end] = lines
    return netlist.text()


def run_case(who, netlist_text, bench, deck, folder, corners, root, project_config):
    """Write and run one bench on one netlist at the corners, and return {corner: {figure: value}}."""
    netlist = scratch_netlist(folder, netlist_text)
    return bench_figures(who, netlist, deck, bench, folder, corners, root, BENCH_FIGURES[bench], project_config)


def case_label(case):
    """Return a case's name: the bare netlist, the committed budgets, or one node and its fF."""
    if case == BARE:
        return "bare netlist"
    if case == COMMITTED:
        return "every node at its committed budget"
    return " ".join(f"{net} +{capacitance:g} fF" for net, capacitance in case)


def case_folder(case):
    """Return a case's folder name."""
    if case == BARE:
        return "bare"
    if case == COMMITTED:
        return COMMITTED
    return "_".join(f"{net.lower()}_{capacitance:g}ff" for net, capacitance in case)


def committed_added():
    """Return the (net, fF) pairs of the committed budgets above 0."""
    return tuple((node.net, node.budget_ff) for node in NODES if node.budget_ff > 0)


# Judge the cases and set the budgets

def failures(figures, rows):
    """Return [(row, corner, value)] of each row whose worst over the corners misses its limit."""
    missed = []
    for row in rows:
        corner, value = row.worst({corner: values[row.figure] for corner, values in figures.items()})
        if not row.meets(value):
            missed.append((row, corner, value))
    return missed


def supported(meets):
    """Return the largest added fF of one node at which it and every smaller case meet every row.

    meets maps each added capacitance, 0 for the bare netlist, to whether the case met every row.
    Returns None when the bare netlist already misses a row or is not among them.
    """
    if not meets.get(0):
        return None
    found = 0
    for capacitance in sorted(meets):
        if not meets[capacitance]:
            break
        found = capacitance
    return found


def proposed_budgets(capacities, nodes=NODES):
    """Return {net: fF} of each node's supported capacitance, capped at the sizing's allowance."""
    budgets = {}
    for node in nodes:
        capacity = capacities[node.net]
        if node.allowance_ff is not None:
            capacity = min(capacity, node.allowance_ff)
        budgets[node.net] = capacity
    return budgets


def number(value):
    """Return a figure as table text."""
    return f"{value:.2f}"


def case_row(case, figures, rows):
    """Return a case's table row: its single-corner figures, each row's worst, and what it misses."""
    if case == BARE:
        cells = ["none", "0"]
    elif case == COMMITTED:
        cells = ["all", "budgets"]
    else:
        cells = [case[0][0], f"{case[0][1]:g}"]
    cells += [number(figures[corner][figure]) for _, figure, corner in SHOWN]
    cells += [number(row.worst({corner: values[row.figure] for corner, values in figures.items()})[1])
              for row in rows]
    missed = failures(figures, rows)
    cells.append("meets" if not missed else "misses " + ", ".join(f"{row.name} at {corner}"
                                                                   for row, corner, _ in missed))
    return tuple(cells)


def run_wiring_budget(sizes, netlist, out, jobs, project_config=DEFAULT_OPAMP_CONFIG):
    """Run the loop and step benches with wiring added to each node, print the table and the budgets.

    Returns 0, 1 when a run fails, the bare netlist misses a row, a committed budget lies above
    what the run supports or the committed budgets together miss a row, or 2 for bad input.
    """
    started = time.monotonic()
    root = Path.cwd()
    try:
        text, block = study_netlist(sizes, netlist, jobs, project_config)
        known = limit_corners(project_config, root)
        unknown = [corner for corner in CORNERS if corner not in known]
        if unknown:
            raise InputError(f"no corner {', '.join(unknown)} in the limits: they hold {', '.join(known)}")
        rows = bench_rows(project_config, root)
        decks = bench_decks(project_config, root)

        # Write the bare case, one case a node and capacitance, and the committed budgets together
        cases = [BARE] + [((node.net, capacitance),) for node in NODES for capacitance in ADDED_FF] + [COMMITTED]
        texts = {case: wiring_netlist(text, block, committed_added() if case == COMMITTED else case)
                 for case in cases}
    except (InputError, SizesError) as error:
        print(f"gusla wiring-budget: ERROR: {error}", file=sys.stderr)
        return 2
    tasks = [((case, bench), partial(run_case, f"{case_label(case)}, {bench}", texts[case], bench, decks[bench],
                                     Path(out) / "wiring" / case_folder(case) / bench, CORNERS, root,
                                     project_config))
             for case in cases for bench in BENCH_FIGURES]

    # Run every case's benches side by side
    print(f"wiring-budget: {netlist}, {len(cases)} netlists at {', '.join(CORNERS)}, benches "
          f"{', '.join(BENCH_FIGURES)}, {jobs} runs at a time", flush=True)
    print("  committed budgets: " + ", ".join(f"{node.net} {node.budget_ff:g} fF" for node in NODES), flush=True)
    results, failed = collect(jobs, tasks, label=lambda key: f"{case_label(key[0])}, {key[1]}")
    if failed:
        print(f"gusla wiring-budget: FAILED: {len(failed)} of {len(tasks)} runs", file=sys.stderr)
        return 1
    figures = {case: {corner: {name: value for bench in BENCH_FIGURES
                               for name, value in results[case, bench][corner].items()}
                      for corner in CORNERS} for case in cases}

    # Print one line a case
    print(f"\nAdded capacitance to VSS on one node at a time. Figures at one corner, then each row's worst over "
          f"{', '.join(CORNERS)}: {', '.join(f'{row.name} {row.limit()}' for row in rows)}")
    table = [("node", "added fF") + tuple(label for label, _, _ in SHOWN) + tuple(row.name for row in rows)
             + ("verdict",)]
    table += [case_row(case, figures[case], rows) for case in cases]
    print_rows(table)

    # Refuse to set budgets on a netlist that misses a row bare
    status = 0
    missed_bare = failures(figures[BARE], rows)
    if missed_bare:
        for row, corner, value in missed_bare:
            print(f"FAIL: the bare netlist misses {row.name} at {corner}: {value:g}, {row.limit()}")
        print(f"\nwiring-budget: FAILED: no budget can be set, {time.monotonic() - started:.0f} s")
        return 1

    # Name each node whose smallest step already misses a row
    capacities = {}
    for node in NODES:
        meets = {0: True} | {capacitance: not failures(figures[((node.net, capacitance),)], rows)
                             for capacitance in ADDED_FF}
        capacities[node.net] = supported(meets)
        first = ((node.net, ADDED_FF[0]),)
        for row, corner, value in failures(figures[first], rows):
            print(f"warning: {node.net}: {ADDED_FF[0]} fF already misses {row.name} at {corner}: {value:g}, "
                  f"{row.limit()}")

    # Print the budgets beside the allowances and the committed ones
    budgets = proposed_budgets(capacities, NODES)
    print("\nBudgets: the largest added capacitance that meets every row, capped at the sizing's allowance")
    summary = [("node", "title", "meets up to fF", "allowance fF", "budget fF", "committed fF")]
    for node in NODES:
        allowance = "none" if node.allowance_ff is None else f"{node.allowance_ff:g}"
        summary.append((node.net, node.title, f"{capacities[node.net]:g}", allowance, f"{budgets[node.net]:g}",
                        f"{node.budget_ff:g}"))
    print_rows(summary)
    for node in NODES:
        if node.budget_ff > budgets[node.net]:
            print(f"FAIL: {node.net}: the committed budget of {node.budget_ff:g} fF lies above the "
                  f"{budgets[node.net]:g} fF that this run supports")
            status = 1
    for row, corner, value in failures(figures[COMMITTED], rows):
        print(f"FAIL: every node at its committed budget misses {row.name} at {corner}: {value:g}, {row.limit()}")
        status = 1

    # Write the figures as CSV
    path = Path(out) / "wiring_budget.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "corner", "figure", "value"])
        for case in cases:
            for corner in CORNERS:
                for name, value in figures[case][corner].items():
                    writer.writerow([case_label(case), corner, name, f"{value:.6g}"])
    verdict = "committed budgets hold" if status == 0 else "FAILED"
    print(f"\nwiring-budget: {verdict}; figures in {path}, {time.monotonic() - started:.0f} s")
    return status
