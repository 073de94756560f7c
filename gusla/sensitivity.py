# Op-amp sensitivity studies

import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import MISSING, dataclass, fields
from functools import partial
from pathlib import Path

from gusla import tech
from gusla.blocks.netlist import Block, SizesError, read_sizes
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mirror import Mirror
from gusla.primitives.mos import Mos
from gusla.primitives.resistor import ResistorArray
from gusla.sizing.kit import KitError
from gusla.sizing.offset import coefficient

# Name the project's files and the benches of the scratch configurations
DEFAULT_OPAMP_CONFIG = "signoff/opamp.toml"
OFFSET_DECK = "benches/offset.sp"
OFFSET_BENCH = "offset"
OFFSET_CORNER = "tt"
SUPPLY_BENCH = "supply_paths"

# Step every finger's gate of the device under test by 1 mV, small enough to be linear
STEP_MV = 1.0

# Give each signoff sim 10 minutes, far above the 2 s that one operating point takes
RUN_TIMEOUT_S = 600

# Read the ripple's path to the output at 1 kHz
RIPPLE_HZ = 1e3

# Refuse group contributions whose complex sum misses the full ripple's response by more than this
SUPERPOSITION_DB = 0.1

# Read the drain and the gate among a kit transistor line's nets D G S B
DRAIN, GATE = 0, 1

# Split a pair by its fingers' gates and a mirror by their drains, sides in the order of the sizes' devices
SIDES = {DiffPair: (GATE, ("G1", "G2")), Mirror: (DRAIN, ("DIN", "DOUT"))}

# Leave out the shorted dummies of a row
DUMMY_PREFIX = "XD"

# Match the index that ends the name of a piece of a device built in series
SERIES_PIECE = re.compile(r"_\d+$")

# Group the instances by the role words of the sizes file, the first match winning
BIAS_GROUP = "bias core with Rb"
PAIR_GROUP = "input pair and load mirror"
OTHER_GROUP = "other"
ROLE_GROUPS = (("bias core", BIAS_GROUP), ("tail", "tail source"),
               ("floating source", "floating source, feed and sink"), ("feed replica", "floating source, feed and sink"),
               ("reference", "class-AB references"), ("output", "output stage"))

# Put the resistor array with the bias core, because its VDD port is Rb's supply end and its body the substrate tie
CELL_GROUPS = {DiffPair: PAIR_GROUP, Mirror: PAIR_GROUP, ResistorArray: BIAS_GROUP}
GROUP_ORDER = (BIAS_GROUP, "tail source", PAIR_GROUP, "floating source, feed and sink", "class-AB references",
               "output stage", OTHER_GROUP)

# Note cancelling groups where the largest lies 6 dB, twice in amplitude, above the full ripple's response
CANCELLING_DB = 6.0

# Ripple each supply about its own DC level
SUPPLIES = {"VDD": "{vdd}", "VSS": "0"}

# Wire the op-amp's ports in the supply bench; INN on OUT gives unity gain
BENCH_NETS = {"VDD": "vdd", "VSS": "vss", "INP": "inp", "INN": "out", "OUT": "out"}
RIPPLE_NET = "ripple"

# Match the figures that the benches print
OFFSET_LINE = re.compile(r"^vos_mv\s*=(.*)$", re.M)
FIGURE_LINE = re.compile(r"^(\w+)\s*=(.*)$", re.M)


class SensitivityError(Exception):
    """A run or a check that failed, named with its device or group."""


class InputError(SensitivityError):
    """An input that a study can't use, named with its file, line or device."""


@dataclass(frozen=True)
class Device:
    """One transistor of the block: fingers of one primitive instance that share a gate.

    path holds the instance names from the top block down to the primitive, and fingers the
    (finger, gate net) pairs of the primitive's subcircuit.
    """

    name: str
    cell: object
    path: tuple
    fingers: tuple
    type: str
    area_um2: float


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


# Read the block and its netlist

def leaves(block, prefix=()):
    """Yield (path, instance) of every primitive instance below a block, blocks opened in place."""
    for instance in block.instances():
        path = prefix + (instance.name,)
        if isinstance(instance.cell, Block):
            yield from leaves(instance.cell, path)
        else:
            yield path, instance


def kit_transistors(cell):
    """Return the kit transistors of a primitive's spice() as (name, nets, type, w, l), dummies left out."""
    types = {model: kind for kind, model in tech.MOS_DEVICES.items()}
    found = []
    for line in cell.spice().splitlines():
        words = line.split()
        if len(words) < 6 or words[0].startswith(("*", ".")) or words[5] not in types:
            continue
        if words[0].startswith(DUMMY_PREFIX):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise InputError(f"{cell.name}: {line!r} has no numeric w= and l=") from None
        found.append((words[0], tuple(words[1:5]), types[words[5]], width, length))
    return found


def side_names(cell, data, instance):
    """Return the sizes file's device names of a pair's or mirror's sides, from the section that describes the cell."""
    matches = []
    for section in data.values():
        if not isinstance(section, dict) or "devices" not in section:
            continue
        same = True
        for field in fields(cell):
            default = field.default if field.default is not MISSING else None
            given = section.get(field.name, default)
            if isinstance(given, list):
                given = tuple(given)
            if given is None or given != getattr(cell, field.name):
                same = False
        if same:
            matches.append(section["devices"])
    if len(matches) != 1:
        raise InputError(f"{instance}: {len(matches)} sections of the sizes file describe {cell.name}, not one")
    return matches[0]


def block_devices(block, data):
    """Return the transistors of a block in netlist order, each side of a pair or mirror on its own."""
    devices = []
    for path, instance in leaves(block):
        cell = instance.cell
        transistors = kit_transistors(cell)
        if not transistors:
            continue

        # Split a pair or a mirror into its sides, named from the sizes file
        if type(cell) in SIDES:
            position, ports = SIDES[type(cell)]
            names = side_names(cell, data, instance.name)
            if len(names) != len(ports):
                raise InputError(f"{instance.name}: the sizes file names {len(names)} devices for {len(ports)} sides")
            sides = [(name, [item for item in transistors if item[1][position] == port])
                     for name, port in zip(names, ports)]
        elif isinstance(cell, Mos):
            if not instance.name.startswith("X"):
                raise InputError(f"{instance.name}: a transistor instance's name must start with X")
            sides = [(instance.name[1:], transistors)]
        else:
            raise InputError(f"{instance.name}: no rule splits the transistors of {type(cell).__name__} into devices")

        for name, fingers in sides:
            if not fingers:
                raise InputError(f"{instance.name}: {name} has no fingers in {cell.name}")
            devices.append(Device(name, cell, path, tuple((finger, nets[GATE]) for finger, nets, *_ in fingers),
                                  fingers[0][2], sum(width * length for *_, width, length in fingers)))

    # Refuse two devices of one name
    seen = set()
    for device in devices:
        if device.name in seen:
            raise InputError(f"two devices are named {device.name}")
        seen.add(device.name)
    return devices


def statement_lines(text):
    """Return (line number, line) of a netlist's statements, comments and blank lines left out."""
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("*")]


def check_current(text, block, netlist):
    """Refuse a netlist that differs from the one the block writes from its sizes."""
    expected = statement_lines(block.netlist())
    found = statement_lines(text)
    for (_, wanted), (number, line) in zip(expected, found):
        if line != wanted:
            raise InputError(f"{netlist}:{number}: {line!r} is {wanted!r} in the sizes' netlist; run gusla build")
    if len(expected) != len(found):
        raise InputError(f"{netlist}: {len(found)} statements, and the sizes' netlist has {len(expected)}; "
                         f"run gusla build")


def read_netlist(netlist):
    """Read a netlist, or raise InputError naming the file."""
    try:
        return Path(netlist).read_text()
    except OSError as error:
        raise InputError(f"{netlist}: can't read the netlist ({error.strerror}); run gusla build") from None


class Netlist:
    """The lines of a SPICE netlist, its subcircuits found by name."""

    def __init__(self, text):
        self.lines = text.splitlines()

    def text(self):
        return "\n".join(self.lines) + "\n"

    def span(self, name):
        """Return the line indices of a subcircuit's .subckt and .ends lines."""
        start = None
        for index, line in enumerate(self.lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                start = index
            elif start is not None and words and words[0].lower() == ".ends":
                return start, index
        raise InputError(f"the netlist has no .subckt {name}")

    def subcircuit(self, name):
        """Return a subcircuit's lines, .subckt and .ends included."""
        start, end = self.span(name)
        return self.lines[start:end + 1]

    def calls(self, name):
        """Return how many instance lines call a subcircuit."""
        return sum(1 for line in self.lines if line[:1] in ("x", "X") and line.split()[-1] == name)

    def repoint(self, parent, instance, cell):
        """Point one instance line of a subcircuit at another cell."""
        start, end = self.span(parent)
        for index in range(start + 1, end):
            words = self.lines[index].split()
            if words and words[0] == instance:
                self.lines[index] = " ".join(words[:-1] + [cell])
                return
        raise InputError(f"the netlist's {parent} has no instance {instance}")

    def add(self, lines, before):
        """Insert a subcircuit's lines and a blank line ahead of another subcircuit."""
        start, _ = self.span(before)
        while start > 0 and self.lines[start - 1].startswith("*"):
            start -= 1
        self.lines[start:start] = lines + [""]

    def replace(self, name, lines):
        """Replace a subcircuit's lines."""
        start, end = self.span(name)
        self.lines[start:end + 1] = lines

    def require_free(self, name):
        """Refuse a new subcircuit name that the netlist already holds."""
        if any(line.split()[:2] == [".subckt", name] for line in self.lines):
            raise InputError(f"the netlist already holds a .subckt {name}")


def renamed(lines, name):
    """Return a subcircuit's lines under another name."""
    words = lines[0].split()
    return [" ".join([words[0], name] + words[2:])] + lines[1:-1] + [f".ends {name}"]


# Offset budget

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
    """Return the vos_mv that an offset run printed, or raise SensitivityError naming the device."""
    log = Path(log)
    if not log.exists():
        raise SensitivityError(f"{device}: the run left no log {log}")
    found = OFFSET_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise SensitivityError(f"{device}: the run printed no vos_mv; see {log}")
    if len(found) > 1:
        raise SensitivityError(f"{device}: the run printed vos_mv {len(found)} times; see {log}")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise SensitivityError(f"{device}: vos_mv = {found[0].strip()!r} is not a number; see {log}") from None
    if not math.isfinite(value):
        raise SensitivityError(f"{device}: vos_mv = {value} is not finite; see {log}")
    return value


def toml_value(value):
    """Return a TOML value of a string, number or list of them."""
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def read_project(project_config, root):
    """Read the project's sign-off configuration, or raise InputError naming it."""
    try:
        return tomllib.loads((Path(root) / project_config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{project_config}: can't read the sign-off configuration ({error})") from None


def scratch_config(folder, netlist, deck, bench, project_config, root):
    """Write a sign-off configuration that runs one deck on a netlist, with the project's limits and [spice]."""
    project = read_project(project_config, root)
    lines = [f"# Scratch configuration of gusla.sensitivity: {bench} on {Path(netlist).name}"]
    if "include" in project:
        lines.append(f"include = {toml_value(project['include'])}")
    lines += ["", "[[cell]]", f'name = "{project_cell(project, project_config)}"', 'layout = ""',
              f"schematic = {toml_value(str(Path(netlist).resolve()))}", "", "[[bench]]",
              f'name = "{bench}"', f"deck = {toml_value(str(Path(deck).resolve()))}"]
    if project.get("spice"):
        lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
    config = folder / f"{bench}.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def project_cell(project, project_config):
    """Return the name of the one cell of the project's sign-off configuration."""
    cells = project.get("cell", [])
    if len(cells) != 1 or "name" not in cells[0]:
        raise InputError(f"{project_config}: {len(cells)} [[cell]] entries, not one with a name")
    return cells[0]["name"]


def run_signoff(who, config, bench, corners, out, root, samples=None):
    """Run one bench at some corners with signoff sim on one core, or raise SensitivityError naming who."""
    argv = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "--schematic", "-j", "1",
            "--out", str(out)]
    if samples is not None:
        argv += ["--samples", str(samples)]
    try:
        done = subprocess.run(argv, cwd=root, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise SensitivityError(f"{who}: signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SensitivityError(f"{who}: signoff sim had not finished after {RUN_TIMEOUT_S} s; see {out}") from None
    log = out.parent / "signoff.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = (done.stdout + done.stderr).strip().splitlines()
        raise SensitivityError(f"{who}: signoff sim exited with {done.returncode}: "
                               f"{said[0] if said else 'no output'}; see {log}")


def measure_offset(device, netlist, folder, root, corner=OFFSET_CORNER, project_config=DEFAULT_OPAMP_CONFIG):
    """Run the offset bench on one netlist at a corner and return its vos_mv, naming the device on failure."""
    netlist = Path(netlist)
    if not netlist.exists():
        raise SensitivityError(f"{device}: the netlist {netlist} is missing")
    config = scratch_config(folder, netlist, root / OFFSET_DECK, OFFSET_BENCH, project_config, root)
    run = folder / "run"
    run_signoff(device, config, OFFSET_BENCH, [corner], run, root, samples=0)
    return read_offset(device, run / "spec" / OFFSET_BENCH / corner / "run.log")


def default_jobs():
    """Return the number of cores this process may run on."""
    return len(os.sched_getaffinity(0))


def check_jobs(jobs):
    """Refuse a number of runs at a time below 1."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise InputError(f"-j {jobs}: allowed whole numbers from 1")


def run_all(jobs, tasks):
    """Run (label, function) tasks side by side, yielding (label, result or error) as each ends."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(function): label for label, function in tasks}
        for future in as_completed(futures):
            try:
                yield futures[future], future.result()
            except SensitivityError as error:
                yield futures[future], error


def collect(jobs, tasks, label=str, summary=lambda result: "done"):
    """Run the tasks, print a line as each ends, and return the results and the failures' messages."""
    results, failures = {}, []
    for count, (key, result) in enumerate(run_all(jobs, tasks), start=1):
        if isinstance(result, SensitivityError):
            failures.append(str(result))
            print(f"[{count}/{len(tasks)}] {label(key)}: FAILED: {result}", flush=True)
        else:
            results[key] = result
            print(f"[{count}/{len(tasks)}] {label(key)}: {summary(result)}", flush=True)
    return results, failures


def sensitivities(block, text, out, jobs, names=None, step_mv=STEP_MV, root=None):
    """Return the unmodified offset in mV and each device's offset change per mV on its gates.

    Runs the offset bench at tt on the unmodified netlist and on one copy a device, each in
    its own folder under out/offset/.  Raises SensitivityError naming every device whose run failed.
    """
    root = Path(root or Path.cwd())
    devices = block_devices(block, read_sizes(block.path))
    if names:
        unknown = sorted(set(names) - {device.name for device in devices})
        if unknown:
            raise InputError(f"no device {', '.join(unknown)} in the op-amp: it has "
                             f"{' '.join(device.name for device in devices)}")
        devices = [device for device in devices if device.name in names]

    # Write the unmodified netlist and one copy a device, each in its folder
    base = Path(out) / "offset"
    tasks = []
    for name, netlist_text in [("unmodified", text)] + [
            (device.name, gate_step_netlist(text, block, device, step_mv)) for device in devices]:
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "opamp.spice"
        netlist.write_text(netlist_text)
        tasks.append((name, partial(measure_offset, name, netlist, folder, root)))

    # Run them side by side, one ngspice thread each
    offsets, failures = collect(jobs, tasks, summary=lambda result: f"offset {result:+.6f} mV")
    if failures:
        raise SensitivityError(f"{len(failures)} of {len(tasks)} runs failed: " + "; ".join(failures))
    unmodified = offsets.pop("unmodified")
    return unmodified, devices, {name: (offset - unmodified) / step_mv for name, offset in offsets.items()}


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


def print_rows(rows):
    """Print rows of text in aligned columns, numbers to the right."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    for row in rows:
        cells = [text.ljust(width) if index < 2 else text.rjust(width)
                 for index, (text, width) in enumerate(zip(row, widths))]
        print("  ".join(cells).rstrip())


def study_netlist(sizes, netlist, jobs, project_config=DEFAULT_OPAMP_CONFIG):
    """Check a study's inputs and return the netlist's text and the block that the sizes describe.

    Raises InputError or SizesError for a job count, configuration, netlist or sizes file that
    the study can't use.
    """
    from gusla.blocks.opamp import Opamp
    check_jobs(jobs)
    project_cell(read_project(project_config, Path.cwd()), project_config)
    text = read_netlist(netlist)
    block = Opamp(sizes)
    check_current(text, block, netlist)
    return text, block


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
    except SensitivityError as error:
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


# Supply paths

def supply_groups(block, data):
    """Return {group: [(path, instance)]} of every primitive instance, in the order of GROUP_ORDER.

    A transistor joins the group of its role words in the sizes file; a piece of a device built
    in series takes its device's role.  An instance that no group claims goes to 'other'.
    """
    roles = {entry.get("name"): entry.get("role", "") for entry in data.get("mos", [])}
    groups = {name: [] for name in GROUP_ORDER}
    for path, instance in leaves(block):
        group = CELL_GROUPS.get(type(instance.cell), OTHER_GROUP)
        if isinstance(instance.cell, Mos):
            name = instance.name[1:]
            role = roles.get(name, roles.get(SERIES_PIECE.sub("", name), ""))
            group = next((label for words, label in ROLE_GROUPS if words in role), OTHER_GROUP)
        groups[group].append((path, instance))
    return {name: members for name, members in groups.items() if members}


def supply_pins(block, supply, prefix=(), supplies=None):
    """Return {path: ports} of the primitive instances' ports that reach a supply port of the block."""
    supplies = {supply} if supplies is None else supplies
    found = {}
    for instance in block.instances():
        path = prefix + (instance.name,)
        ports = [port for port, net in zip(instance.cell.ports, instance.nets) if net in supplies]
        if isinstance(instance.cell, Block):
            if ports:
                found.update(supply_pins(instance.cell, supply, path, set(ports)))
        elif ports:
            found[path] = ports
    return found


def supply_split_netlist(text, block, members, supply):
    """Return the netlist with the members' connections to a supply moved to an extra port SUPPLY_RIPPLE.

    members holds the paths of the moved primitive instances.  The extra port follows the
    block's own ports.  A block below holding both moved and quiet instances gets a private
    copy with the extra port.
    """
    netlist = Netlist(text)
    port = f"{supply}_RIPPLE"
    if any(port in line.split() for line in netlist.lines):
        raise InputError(f"the netlist already holds a net {port}")

    def rewire(inner, supplies, prefix):
        """Return a block's instance lines, the members' nets in supplies moved to the extra port."""
        lines = []
        for instance in inner.instances():
            path = prefix + (instance.name,)
            nets = list(instance.nets)
            cell = instance.cell.name
            moved = [net if net not in supplies else port for net in nets]
            if isinstance(instance.cell, Block):
                below = [item for item, _ in leaves(instance.cell, path)]
                inside = [item for item in below if item in members]
                ports = {name for name, net in zip(instance.cell.ports, nets) if net in supplies}
                if inside and ports and len(inside) == len(below):
                    nets = moved
                elif inside and ports:
                    cell = f"{instance.cell.name}_{instance.name.lower()}_{port.lower()}"
                    netlist.require_free(cell)
                    body = rewire(instance.cell, ports, path)
                    netlist.add([f".subckt {cell} {' '.join(instance.cell.ports)} {port}"] + body + [f".ends {cell}"],
                                before=block.name)
                    nets = nets + [port]
            elif path in members:
                nets = moved
            lines.append(f"{instance.name} {' '.join(nets)} {cell}")
        return lines

    body = rewire(block, {supply}, ())
    netlist.replace(block.name, [f".subckt {block.name} {' '.join(block.ports)} {port}"] + body
                    + [f".ends {block.name}"])
    return netlist.text()


def supply_deck(block, supply, split):
    """Return the text of the AC deck that ripples a supply by 1 V and prints the output at 1 kHz.

    split puts the ripple on the extra port that supply_split_netlist adds, and otherwise on the
    supply port itself.
    """
    missing = [port for port in block.ports if port not in BENCH_NETS]
    if missing:
        raise InputError(f"{block.name}: the supply bench does not know the ports {' '.join(missing)}")
    nets = [BENCH_NETS[port] for port in block.ports]
    if split:
        nets.append(RIPPLE_NET)
    else:
        nets[block.ports.index(supply)] = RIPPLE_NET
    return f"""* Op-amp supply path bench: 1 V ripple on {supply}, {'moved connections' if split else 'whole supply'}

* Supply the op-amp, quiet
Vdd vdd 0 dc {{vdd}}
Vss vss 0 dc 0

* Ripple the connections that carry it by 1 V about the supply's level
Vripple {RIPPLE_NET} 0 dc {SUPPLIES[supply]} ac 1

* Hold INP at half the supply, with no AC
Vinp inp 0 {{vdd/2}}

* Load the output
CL out 0 5p

* Tie INN to OUT for unity gain
Xdut {' '.join(nets)} {block.name}

.control

* Read the output's phasor at {RIPPLE_HZ:g} Hz
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
let out_re = real(v(out))
let out_im = imag(v(out))
print out_re
print out_im
.endc

.end
"""


def read_figures(who, log, names):
    """Return {name: number} of figures that a run printed once each, or raise SensitivityError naming who."""
    log = Path(log)
    if not log.exists():
        raise SensitivityError(f"{who}: the run left no log {log}")
    printed = {}
    for name, value in FIGURE_LINE.findall(log.read_text(errors="replace")):
        printed.setdefault(name, []).append(value.strip())
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise SensitivityError(f"{who}: the run printed {name} {len(values)} times, not once; see {log}")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise SensitivityError(f"{who}: {name} = {values[0]!r} is not a number; see {log}") from None
        if not math.isfinite(figures[name]):
            raise SensitivityError(f"{who}: {name} = {figures[name]} is not finite; see {log}")
    return figures


def read_ripple(who, log):
    """Return the output phasor that a supply run printed, or raise SensitivityError naming who."""
    parts = read_figures(who, log, ("out_re", "out_im"))
    return complex(parts["out_re"], parts["out_im"])


def below_ripple_db(value):
    """Return how far an output phasor per volt of ripple lies below the ripple, in dB."""
    return math.inf if value == 0 else -20 * math.log10(abs(value))


def superposition_error_db(parts, full):
    """Return the dB by which the complex sum of parts can differ from the full response.

    Taken as 20 log10(1 + |sum - full| / |full|), which bounds both the magnitude's and the
    phase's error.
    """
    if full == 0:
        raise SensitivityError("the full ripple gives no output, so the sum of the groups can't be checked")
    return 20 * math.log10(1 + abs(sum(parts) - full) / abs(full))


def check_superposition(where, parts, full):
    """Return the superposition error in dB, or raise SensitivityError where it exceeds SUPERPOSITION_DB."""
    error = superposition_error_db(parts, full)
    if not error <= SUPERPOSITION_DB:
        raise SensitivityError(f"{where}: the groups add to {below_ripple_db(sum(parts)):.2f} dB below the ripple and "
                               f"the full ripple gives {below_ripple_db(full):.2f} dB, {error:.3f} dB apart, "
                               f"above {SUPERPOSITION_DB} dB")
    return error


def limit_corners(config, root):
    """Return the corner names of the limits that a sign-off configuration includes, in order."""
    project = read_project(config, root)
    try:
        includes = project.get("include", [])
        names = []
        for include in [includes] if isinstance(includes, str) else includes:
            limits = tomllib.loads((root / include).read_text())
            names += [corner["name"] for corner in limits.get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise InputError(f"{config}: can't read the corners of its limits ({error})") from None
    if not names:
        raise InputError(f"{config}: its limits hold no [[corner]]")
    return names


def supply_case(who, netlist_text, deck_text, folder, corners, root, project_config):
    """Write and run one supply case at every corner, and return {corner: output phasor}."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "opamp.spice"
    netlist.write_text(netlist_text)
    deck = folder / f"{SUPPLY_BENCH}.sp"
    deck.write_text(deck_text)
    config = scratch_config(folder, netlist, deck, SUPPLY_BENCH, project_config, root)
    run = folder / "run"
    run_signoff(who, config, SUPPLY_BENCH, corners, run, root, samples=0)
    return {corner: read_ripple(f"{who} at {corner}", run / "spec" / SUPPLY_BENCH / corner / "run.log")
            for corner in corners}


def slug(text):
    """Return a folder name of a group's label."""
    return re.sub(r"\W+", "_", text.lower()).strip("_")


def instance_label(path):
    """Return an instance's name below the top block, with the blocks above it."""
    return ".".join(path)


def run_supply_paths(sizes, netlist, out, jobs, corners=None, project_config=DEFAULT_OPAMP_CONFIG):
    """Split the rejection of a VDD and a VSS ripple into the groups' paths at each corner, and check superposition.

    Returns 0, 1 when a run or the superposition check fails, or 2 for bad input.
    """
    started = time.monotonic()
    root = Path.cwd()
    try:
        text, block = study_netlist(sizes, netlist, jobs, project_config)
        known = limit_corners(project_config, root)
        corners = corners or known
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise InputError(f"no corner {', '.join(unknown)} in the limits: allowed {', '.join(known)}")
        groups = supply_groups(block, read_sizes(sizes))

        # Write one case a group and a supply, and one of the whole supply
        tasks = []
        pins = {}
        for supply in SUPPLIES:
            reached = supply_pins(block, supply)
            for group, members in groups.items():
                paths = {path for path, _ in members}
                pins[supply, group] = {path: ports for path, ports in reached.items() if path in paths}
                if not pins[supply, group]:
                    continue
                tasks.append(((supply, group), partial(
                    supply_case, f"{supply} {group}", supply_split_netlist(text, block, paths, supply),
                    supply_deck(block, supply, True), Path(out) / "supply" / f"{supply.lower()}_{slug(group)}",
                    corners, root, project_config)))
            tasks.append(((supply, None), partial(
                supply_case, f"{supply} full ripple", text, supply_deck(block, supply, False),
                Path(out) / "supply" / f"{supply.lower()}_full", corners, root, project_config)))
    except (InputError, SizesError) as error:
        print(f"gusla supply-paths: ERROR: {error}", file=sys.stderr)
        return 2

    # Name each group's instances
    print(f"supply-paths: {netlist}, 1 V ripple at {RIPPLE_HZ:g} Hz in unity gain, corners {', '.join(corners)}, "
          f"{jobs} runs at a time", flush=True)
    for group, members in groups.items():
        print(f"  {group}: {' '.join(instance_label(path) for path, _ in members)}")

    # Run every case at every corner
    results, failures = collect(jobs, tasks, label=lambda key: f"{key[0]} {key[1] or 'full ripple'}")
    if failures:
        print(f"gusla supply-paths: FAILED: {len(failures)} of {len(tasks)} runs", file=sys.stderr)
        return 1

    # Print one table a supply, and check that the groups add up to the full ripple
    status = 0
    records = []
    for supply in SUPPLIES:
        print(f"\n{supply} ripple: each group's contribution to the output in dB below the ripple")
        rows = [("group", "moved ports") + tuple(corners)]
        for group in groups:
            moved = sum(len(ports) for ports in pins[supply, group].values())
            if (supply, group) not in results:
                rows.append((group, "0") + tuple("no path" for _ in corners))
                continue
            rows.append((group, str(moved)) + tuple(f"{below_ripple_db(results[supply, group][corner]):.1f}"
                                                    for corner in corners))
        parts = {corner: [results[supply, group][corner] for group in groups if (supply, group) in results]
                 for corner in corners}
        full = results[supply, None]
        rows.append(("full ripple", "") + tuple(f"{below_ripple_db(full[corner]):.1f}" for corner in corners))
        rows.append(("sum of groups", "") + tuple(f"{below_ripple_db(sum(parts[corner])):.1f}" for corner in corners))
        errors = []
        for corner in corners:
            try:
                errors.append(f"{check_superposition(f'{supply} at {corner}', parts[corner], full[corner]):.4f}")
            except SensitivityError as error:
                errors.append("FAIL")
                failures.append(str(error))
                status = 1
        rows.append(("superposition error dB", "") + tuple(errors))
        print_rows(rows)

        # Name the path that sets the rejection at each corner
        reached = [group for group in groups if (supply, group) in results]
        largest = {corner: max(reached, key=lambda group: abs(results[supply, group][corner]))
                   for corner in corners} if reached else {}
        if len(set(largest.values())) == 1:
            print(f"largest path: {largest[corners[0]]} at every corner")
        elif largest:
            print("largest path: " + ", ".join(f"{corner} {group}" for corner, group in largest.items()))

        # Warn where the groups cancel, as then the largest alone does not set the rejection
        if largest:
            excess = min(below_ripple_db(full[corner]) - below_ripple_db(results[supply, largest[corner]][corner])
                         for corner in corners)
            if excess > CANCELLING_DB:
                print(f"note: the largest path lies at least {excess:.0f} dB above the full ripple's response at "
                      f"every corner, so the groups cancel one another")

        # Keep the figures for the CSV
        for key, values in results.items():
            if key[0] == supply:
                for corner, value in values.items():
                    records.append([supply, key[1] or "full ripple", corner, f"{value.real:.6e}", f"{value.imag:.6e}",
                                    f"{below_ripple_db(value):.3f}"])

    # Write the figures as CSV
    table = Path(out) / "supply_paths.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["supply", "group", "corner", "out_re_v_per_v", "out_im_v_per_v", "below_ripple_db"])
        writer.writerows(records)
    for failure in failures:
        print(f"FAIL: {failure}")
    verdict = f"superposition holds within {SUPERPOSITION_DB} dB" if status == 0 else "superposition FAILS"
    print(f"\nsupply-paths: {verdict}; figures in {table}, {time.monotonic() - started:.0f} s")
    return status
