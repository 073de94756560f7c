# Current budget study

import csv
import math
import statistics
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from gusla import tech
from gusla.blocks.netlist import SizesError, read_sizes
from gusla.sizing.kit import KitError
from gusla.sizing.offset import BudgetError, Group, budget
from gusla.studies.netlist import named_devices, study_netlist
from gusla.studies.offset import sensitivity_text, step_sensitivities, threshold_coefficient
from gusla.studies.scratch import (DEFAULT_OPAMP_CONFIG, InputError, StudyError, bench_figures, collect,
                                   limit_corners, print_rows, project_decks, read_figures, run_bench, run_log,
                                   scratch_netlist)
from gusla.studies.supply import supply_groups


@dataclass(frozen=True)
class Figure:
    """One figure of the budget: the bench that prints it, the corner where it is budgeted, and its unit."""

    title: str
    bench: str
    name: str
    corner: str
    unit: str

    def __str__(self):
        return f"{self.bench}.{self.name} at {self.corner}"


# Budget the supply current at its greatest corner and the rising slew at its least
FIGURES = (Figure("Supply current", "supply", "idd_ua", "ff_hot", "uA"),
           Figure("Rising slew", "step", "slew_rise_v_per_us", "ss_cold", "V/us"))

# Step every finger's gate of the device under test by 1 mV for both figures
# A device that is off moves the transient's slew by 2e-5 V/us, its numerical floor, far below the devices' changes.
STEP_MV = 1.0

# Hold the budget's total within 25 % of the samples' sigma, which catches a factor of 2 either way
SAMPLES_TOLERANCE = 0.25

# Take at least two samples for a sigma
LEAST_SAMPLES = 2


@dataclass(frozen=True)
class DeviceShare:
    """One device's row of a figure's budget, in the figure's unit."""

    name: str
    group: str
    area_um2: float
    sensitivity: float
    sigma_vt_mv: float
    share: float


# Count the budget

def device_groups(block, devices):
    """Return {device name: group} of the supply paths' groups of the devices' instances."""
    groups = {path: group for group, members in supply_groups(block, read_sizes(block.path)).items()
              for path, _ in members}
    return {device.name: groups[device.path] for device in devices}


def current_budget(devices, groups, sensitivities, coefficients):
    """Return the device shares largest first, the groups' (name, sigma) largest first, and the total sigma.

    A device's share is |change of the figure per mV on its gates| times its threshold sigma
    A / sqrt(W L fingers), A in mV um from coefficients.  Groups and total add the shares in
    quadrature.  Equal groups rank by name.
    """
    missing = [device.name for device in devices if device.name not in sensitivities or device.name not in groups]
    if missing:
        raise InputError(f"no sensitivity or group for the devices {', '.join(missing)}")
    try:
        singles = {device.name: Group(device.name, device.type, (device.area_um2,), sensitivities[device.name])
                   for device in devices}
        ranked, total = budget(list(singles.values()), coefficients)
        members = {}
        for device in devices:
            members.setdefault(groups[device.name], []).append(singles[device.name])
        sums = [(name, budget(items, coefficients)[1]) for name, items in members.items()]
    except BudgetError as error:
        raise InputError(str(error)) from None

    # Keep each device's threshold sigma beside its share
    by_name = {device.name: device for device in devices}
    shares = []
    for share in ranked:
        device = by_name[share.group.name]
        shares.append(DeviceShare(device.name, groups[device.name], device.area_um2, sensitivities[device.name],
                                  coefficients[device.type] / math.sqrt(device.area_um2), share.sigma))
    return shares, sorted(sums, key=lambda item: (-item[1], item[0])), total


# Compare with mismatch samples

def read_samples(who, run, figure, samples):
    """Return the figure's value in each sample of a run, or raise StudyError naming the sample."""
    return [read_figures(f"{who} sample {number}", run_log(run, figure.bench, f"{figure.corner}_sample_{number}"),
                         (figure.name,))[figure.name] for number in range(1, samples + 1)]


def sample_values(figure, netlist, deck, folder, samples, root, project_config, jobs):
    """Run the figure's bench on mismatch samples at its corner and return each sample's value."""
    # Allow exit status 1, which signoff gives when samples miss a row, since this run judges nothing
    # A sample that fails leaves no figure in its log, and reading it fails.
    run = run_bench(str(figure), netlist, deck, figure.bench, folder, [figure.corner], root, project_config,
                    samples, jobs, allowed=(0, 1))
    return read_samples(str(figure), run, figure, samples)


def check_samples(who, total, sigma, tolerance=SAMPLES_TOLERANCE):
    """Return the budget's total over the samples' sigma, or raise StudyError where it lies beyond tolerance."""
    if not sigma > 0:
        raise StudyError(f"{who}: the samples' sigma is {sigma:g}, so the budget can't be held to it")
    if not abs(total - sigma) <= tolerance * sigma:
        raise StudyError(f"{who}: the budget's sigma {total:.4g} lies {100 * (total / sigma - 1):+.1f} % from the "
                         f"samples' {sigma:.4g}, beyond {100 * tolerance:g} %")
    return total / sigma


# Run the study

def measure_figure(who, netlist, folder, figure, deck, root, project_config):
    """Run the figure's bench on one netlist at its corner and return the figure."""
    return bench_figures(who, netlist, deck, figure.bench, folder, [figure.corner], root, (figure.name,),
                         project_config)[figure.corner][figure.name]


def percent(value, nominal):
    """Return a value as a percentage of the nominal figure, as table text."""
    return f"{100 * value / abs(nominal):.2f}"


def figure_tables(figure, nominal, shares, sums, total, devices, groups):
    """Return the rows of a figure's group table and device table."""
    unit = figure.unit
    group_rows = [("group", "devices", f"share {unit}", "of nominal %", "of variance %")]
    for group, sigma in sums:
        members = " ".join(device.name for device in devices if groups[device.name] == group)
        group_rows.append((group, members, f"{sigma:.3f}", percent(sigma, nominal),
                           f"{100 * (sigma / total) ** 2:.1f}"))
    group_rows.append(("total in quadrature", "", f"{total:.3f}", percent(total, nominal), "100.0"))
    device_rows = [("device", "group", f"S {unit}/mV", "gate um2", "sigma VT mV", f"share {unit}", "of nominal %")]
    device_rows += [(share.name, share.group, sensitivity_text(share.sensitivity), f"{share.area_um2:.2f}",
                     f"{share.sigma_vt_mv:.3f}", f"{share.share:.3f}", percent(share.share, nominal))
                    for share in shares]
    return group_rows, device_rows


def run_current_budget(sizes, netlist, out, jobs, names=None, samples=0, figures=FIGURES,
                       project_config=DEFAULT_OPAMP_CONFIG):
    """Measure each device's share of the sigma of the supply current and of the rising slew, and print the budget.

    With samples above 0, also runs that many mismatch samples of each figure and holds the
    budget's total within SAMPLES_TOLERANCE of their sigma.  Returns 0, 1 when a run fails or
    the samples disagree, or 2 for bad input.
    """
    started = time.monotonic()
    root = Path.cwd()
    try:
        text, block = study_netlist(sizes, netlist, jobs, project_config)
        known = limit_corners(project_config, root)
        unknown = [figure.corner for figure in figures if figure.corner not in known]
        if unknown:
            raise InputError(f"no corner {', '.join(unknown)} in the limits: they hold {', '.join(known)}")
        if isinstance(samples, bool) or not isinstance(samples, int) or (samples != 0 and samples < LEAST_SAMPLES):
            raise InputError(f"--samples {samples}: allowed 0, or whole numbers from {LEAST_SAMPLES}")
        decks = project_decks(project_config, root, [figure.bench for figure in figures])
        devices = named_devices(block, names)
        groups = device_groups(block, devices)
        coefficients = {kind: threshold_coefficient(kind) for kind in tech.MOS_DEVICES}
    except (InputError, SizesError, KitError) as error:
        print(f"gusla current-budget: ERROR: {error}", file=sys.stderr)
        return 2
    print(f"current-budget: {netlist}, {STEP_MV:g} mV on each device's gates, {jobs} runs at a time; kit A_VT "
          + ", ".join(f"{kind} {value:.2f} mV um" for kind, value in coefficients.items()), flush=True)

    # Run the unmodified netlist and one copy a device for each figure
    found = {}
    try:
        for figure in figures:
            print(f"\n{figure}: {len(devices) + 1} runs", flush=True)
            measure = partial(measure_figure, figure=figure, deck=decks[figure.bench], root=root,
                              project_config=project_config)
            found[figure] = step_sensitivities(block, text, devices, Path(out) / "current" / figure.bench, jobs,
                                               STEP_MV, measure, lambda value, unit=figure.unit: f"{value:.6g} {unit}")
    except InputError as error:
        print(f"gusla current-budget: ERROR: {error}", file=sys.stderr)
        return 2
    except StudyError as error:
        print(f"gusla current-budget: FAILED: {error}", file=sys.stderr)
        return 1

    # Print each figure's groups and devices
    records = []
    totals = {}
    for figure in figures:
        nominal, sensitivities = found[figure]
        shares, sums, total = current_budget(devices, groups, sensitivities, coefficients)
        totals[figure] = total
        group_rows, device_rows = figure_tables(figure, nominal, shares, sums, total, devices, groups)
        print(f"\n{figure.title}, {figure}: nominal {nominal:.6g} {figure.unit}, sigma {total:.4g} {figure.unit}, "
              f"{percent(total, nominal)} % of nominal")
        print("S = change per mV on the gates, share = |S| sigma VT, sigma VT = A_VT / sqrt(W L fingers)")
        print_rows(group_rows)
        print(f"largest group: {sums[0][0]}\n")
        print_rows(device_rows)
        records += [[str(figure), share.name, share.group, "", f"{share.sensitivity:.6g}", f"{share.area_um2:.4f}",
                     f"{share.sigma_vt_mv:.4f}", f"{share.share:.6g}"] for share in shares]
        records += [[str(figure), "", group, "", "", "", "", f"{sigma:.6g}"] for group, sigma in sums]
        records.append([str(figure), "", "total", f"{nominal:.6g}", "", "", "", f"{total:.6g}"])

    # Write the same tables as CSV
    table = Path(out) / "current_budget.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "device", "group", "nominal", "sensitivity_per_mv", "gate_area_um2", "sigma_vt_mv",
                         "share"])
        writer.writerows(records)
    status = 0 if samples == 0 else compare_samples(figures, totals, text, decks, Path(out), samples, root,
                                                    project_config, jobs)
    print(f"\ncurrent-budget: {len(devices)} devices in {table}, {time.monotonic() - started:.0f} s")
    return status


def compare_samples(figures, totals, text, decks, out, samples, root, project_config, jobs):
    """Run each figure's mismatch samples, print their sigma beside the budget's, and return the status."""
    folders = {figure: out / "current" / "samples" / figure.bench for figure in figures}
    tasks = [(figure, partial(sample_values, figure, scratch_netlist(folders[figure], text), decks[figure.bench],
                              folders[figure], samples, root, project_config, jobs))
             for figure in figures]

    # Run one figure at a time, its samples side by side
    print(f"\nRunning {samples} mismatch samples of each figure, {jobs} at a time", flush=True)
    values, failures = collect(1, tasks, summary=lambda found: f"{len(found)} samples")
    if failures:
        print(f"gusla current-budget: FAILED: {len(failures)} of {len(tasks)} sample runs", file=sys.stderr)
        return 1

    # Hold each budget to its samples' sigma
    status = 0
    rows = [("figure", "corner", "budget sigma", "samples sigma", "samples mean", "samples range", "budget / samples",
             "verdict")]
    for figure in figures:
        sigma = statistics.stdev(values[figure])
        ratio = totals[figure] / sigma if sigma else float("inf")
        try:
            check_samples(str(figure), totals[figure], sigma)
            verdict = f"within {100 * SAMPLES_TOLERANCE:g} %"
        except StudyError as error:
            verdict, status = "FAIL", 1
            print(f"FAIL: {error}")
        rows.append((f"{figure.name} {figure.unit}", figure.corner, f"{totals[figure]:.4g}", f"{sigma:.4g}",
                     f"{statistics.mean(values[figure]):.6g}",
                     f"{min(values[figure]):.6g} to {max(values[figure]):.6g}", f"{ratio:.3f}", verdict))
    print(f"\nBudget against {samples} mismatch samples")
    print_rows(rows)
    return status
