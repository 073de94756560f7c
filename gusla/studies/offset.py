# Offset budget study

import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from gusla import tech
from gusla.blocks.netlist import SizesError
from gusla.sizing.kit import KitError
from gusla.sizing.offset import coefficient
from gusla.studies.netlist import GATE, SERIES_PIECE, Netlist, named_devices, renamed, study_netlist
from gusla.studies.scratch import (DEFAULT_OPAMP_CONFIG, InputError, StudyError, collect, print_rows, run_bench,
                                   run_log, scratch_netlist)

# Name the offset bench and its corner
OFFSET_DECK = "benches/offset.sp"
OFFSET_BENCH = "offset"
OFFSET_CORNER = "tt"

# Step every finger's gate of the device under test by 1 mV, small enough to be linear
STEP_MV = 1.0

# Match the figure that the offset bench prints
OFFSET_LINE = re.compile(r"^vos_mv\s*=(.*)$", re.M)


@dataclass(frozen=True)
class Share:
    """One device's row of the offset budget."""

    device: str
    cell: str
    sensitivity: float
    area_um2: float
    sigma_mv: float

    @property
    def share_mv(self):
        return abs(self.sensitivity) * self.sigma_mv


def gate_step_netlist(text, block, device, step_mv):
    """Return the netlist with a DC source of step_mv in series with the gate of each of the device's fingers.

    The device's instance gets a private copy of its cell, and so does every block above it
    that other instances also call, so the cell stays untouched for them.
    """
    netlist = Netlist(text)
    private = f"{device.cell.name}_{device.name.lower()}"
    netlist.require_free(private)

    # Put the source between the gate net and each finger's own gate node
    lines = renamed(netlist.subcircuit(device.cell.name), private)
    used = {word for line in lines for word in line.split()}
    stepped = [lines[0]]
    fingers = dict(device.fingers)
    for line in lines[1:]:
        words = line.split()
        stepped.append(line)
        if words and words[0] in fingers:
            gate = fingers.pop(words[0])
            node = f"{gate}_{words[0]}"
            if node in used or words[1 + GATE] != gate:
                raise InputError(f"{device.name}: can't give {words[0]} of {device.cell.name} the gate node {node}")
            stepped[-1] = " ".join(words[:1 + GATE] + [node] + words[2 + GATE:])
            stepped.append(f"V{words[0]} {node} {gate} dc {step_mv:g}m")
    if fingers:
        raise InputError(f"{device.name}: {device.cell.name} in the netlist lacks {', '.join(fingers)}")
    netlist.add(stepped, before=block.name)

    # Point the device's instance at the copy, copying each shared block on the way up
    cells = [block.name]
    inner = block
    for name in device.path[:-1]:
        inner = next(instance.cell for instance in inner.instances() if instance.name == name)
        cells.append(inner.name)
    target = private
    for depth in reversed(range(len(device.path))):
        parent = cells[depth]
        if depth == 0 or netlist.calls(parent) == 1:
            netlist.repoint(parent, device.path[depth], target)
            break
        copy = f"{parent}_{device.name.lower()}"
        netlist.require_free(copy)
        netlist.add(renamed(netlist.subcircuit(parent), copy), before=block.name)
        netlist.repoint(copy, device.path[depth], target)
        target = copy
    return netlist.text()


def threshold_coefficient(kind, folder=None):
    """Return the kit's threshold mismatch coefficient A of a transistor type in mV um.

    The kit divides A by sqrt(l w mult) of each finger, so a device of n equal fingers has a
    threshold sigma of A / sqrt(w l n).
    """
    return 1e3 * coefficient(kind, folder)


def budget(shares):
    """Return the shares largest first and their sum in quadrature in mV."""
    ordered = sorted(shares, key=lambda share: share.share_mv, reverse=True)
    return ordered, math.sqrt(sum(share.share_mv ** 2 for share in ordered))


def read_offset(device, log):
    """Return the vos_mv that an offset run printed, or raise StudyError naming the device."""
    log = Path(log)
    if not log.exists():
        raise StudyError(f"{device}: the run left no log {log}")
    found = OFFSET_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise StudyError(f"{device}: the run printed no vos_mv; see {log}")
    if len(found) > 1:
        raise StudyError(f"{device}: the run printed vos_mv {len(found)} times; see {log}")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise StudyError(f"{device}: vos_mv = {found[0].strip()!r} is not a number; see {log}") from None
    if not math.isfinite(value):
        raise StudyError(f"{device}: vos_mv = {value} is not finite; see {log}")
    return value


def measure_offset(device, netlist, folder, root, corner=OFFSET_CORNER, project_config=DEFAULT_OPAMP_CONFIG):
    """Run the offset bench on one netlist at a corner and return its vos_mv, naming the device on failure."""
    netlist = Path(netlist)
    if not netlist.exists():
        raise StudyError(f"{device}: the netlist {netlist} is missing")
    run = run_bench(device, netlist, root / OFFSET_DECK, OFFSET_BENCH, folder, [corner], root, project_config)
    return read_offset(device, run_log(run, OFFSET_BENCH, corner))


def step_sensitivities(block, text, devices, base, jobs, step_mv, measure, summary):
    """Return a figure of the unmodified netlist and each device's change of it per mV on its gates.

    Writes the unmodified netlist and one copy a device, each in its own folder under base, and
    runs measure(name, netlist, folder) on each side by side, printing summary(figure) as each
    ends.  Raises StudyError naming every device whose run failed.
    """
    tasks = []
    for name, netlist_text in [("unmodified", text)] + [
            (device.name, gate_step_netlist(text, block, device, step_mv)) for device in devices]:
        folder = Path(base) / name
        netlist = scratch_netlist(folder, netlist_text)
        tasks.append((name, partial(measure, name, netlist, folder)))

    # Run them side by side, one ngspice thread each
    figures, failures = collect(jobs, tasks, summary=summary)
    if failures:
        raise StudyError(f"{len(failures)} of {len(tasks)} runs failed: " + "; ".join(failures))
    unmodified = figures.pop("unmodified")
    return unmodified, {name: (figure - unmodified) / step_mv for name, figure in figures.items()}


def sensitivities(block, text, out, jobs, names=None, step_mv=STEP_MV, root=None):
    """Return the unmodified offset in mV, the devices and each device's offset change per mV on its gates.

    Runs the offset bench at tt on the unmodified netlist and on one copy a device, each in
    its own folder under out/offset/.  Raises StudyError naming every device whose run failed.
    """
    root = Path(root or Path.cwd())
    devices = named_devices(block, names)
    unmodified, found = step_sensitivities(block, text, devices, Path(out) / "offset", jobs, step_mv,
                                           partial(measure_offset, root=root),
                                           lambda result: f"offset {result:+.6f} mV")
    return unmodified, devices, found


def series_note(devices):
    """Return a note on the devices that are pieces in series of one device, or an empty string."""
    pieces = {}
    for device in devices:
        base = SERIES_PIECE.sub("", device.name)
        if base != device.name:
            pieces.setdefault(base, []).append(device.name)
    notes = [f"{' '.join(names)} are the pieces in series of {base}, a row each"
             for base, names in pieces.items() if len(names) > 1]
    return "; ".join(notes)


def sensitivity_text(value):
    """Return a sensitivity to four decimals, or in powers of ten below that."""
    return f"{value:+.4f}" if abs(value) >= 5e-5 else f"{value:+.1e}"


def budget_table(ordered, total):
    """Return the budget's rows as text columns: device, cell, sensitivity, area, sigma, share."""
    rows = [("device", "cell", "S mV/mV", "gate um2", "sigma VT mV", "share mV")]
    rows += [(share.device, share.cell, sensitivity_text(share.sensitivity), f"{share.area_um2:.2f}",
              f"{share.sigma_mv:.3f}", f"{share.share_mv:.4f}") for share in ordered]
    rows.append(("total", "quadrature sum", "", "", "", f"{total:.4f}"))
    return rows


def run_offset_budget(sizes, netlist, out, jobs, names=None):
    """Measure each transistor's offset sensitivity and share, print the budget and write it as CSV.

    Returns 0, 1 when a run fails, or 2 for bad input, as the command's exit status.
    """
    started = time.monotonic()
    try:
        text, block = study_netlist(sizes, netlist, jobs)
        coefficients = {kind: threshold_coefficient(kind) for kind in tech.MOS_DEVICES}
        print(f"offset-budget: {netlist} at {OFFSET_CORNER}, {STEP_MV:g} mV on each device's gates, {jobs} runs at a "
              f"time; kit A_VT " + ", ".join(f"{kind} {value:.2f} mV um" for kind, value in coefficients.items()),
              flush=True)
        unmodified, devices, found = sensitivities(block, text, out, jobs, names)
    except (InputError, SizesError, KitError) as error:
        print(f"gusla offset-budget: ERROR: {error}", file=sys.stderr)
        return 2
    except StudyError as error:
        print(f"gusla offset-budget: FAILED: {error}", file=sys.stderr)
        return 1

    # Weigh each sensitivity by the device's threshold sigma
    shares = [Share(device.name, device.cell.name, found[device.name], device.area_um2,
                    coefficients[device.type] / math.sqrt(device.area_um2))
              for device in devices]
    ordered, total = budget(shares)
    rows = budget_table(ordered, total)
    print(f"\nOffset budget at {OFFSET_CORNER}: unmodified offset {unmodified:+.4f} mV, "
          f"S = offset change per mV on the gates, share = |S| sigma VT")
    print_rows(rows)
    note = series_note(devices)
    if note:
        print(f"note: {note}")

    # Write the same table as CSV
    table = Path(out) / "offset_budget.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "cell", "sensitivity_mv_per_mv", "gate_area_um2", "sigma_vt_mv", "share_mv"])
        for share in ordered:
            writer.writerow([share.device, share.cell, f"{share.sensitivity:.6g}", f"{share.area_um2:.4f}",
                             f"{share.sigma_mv:.4f}", f"{share.share_mv:.6g}"])
        writer.writerow(["total", "", "", "", "", f"{total:.6f}"])
    print(f"offset-budget: {len(devices)} devices in {table}, {time.monotonic() - started:.0f} s")
    return 0


