# Op-amp netlist of the studies

import re
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

from gusla import tech
from gusla.blocks.netlist import Block, read_sizes
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mirror import Mirror
from gusla.primitives.mos import Mos
from gusla.studies.scratch import DEFAULT_OPAMP_CONFIG, InputError, check_jobs, project_cell, read_project

# Read the drain and the gate among a kit transistor line's nets D G S B
DRAIN, GATE = 0, 1

# Split a pair by its fingers' gates and a mirror by their drains, sides in the order of the sizes' devices
SIDES = {DiffPair: (GATE, ("G1", "G2")), Mirror: (DRAIN, ("DIN", "DOUT"))}

# Leave out the shorted dummies of a row
DUMMY_PREFIX = "XD"

# Match the index that ends the name of a piece of a device built in series
SERIES_PIECE = re.compile(r"_\d+$")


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


def named_devices(block, names=None):
    """Return the block's devices, or those of some names, or raise InputError naming an unknown one."""
    devices = block_devices(block, read_sizes(block.path))
    if names:
        unknown = sorted(set(names) - {device.name for device in devices})
        if unknown:
            raise InputError(f"no device {', '.join(unknown)} in the op-amp: it has "
                             f"{' '.join(device.name for device in devices)}")
        devices = [device for device in devices if device.name in names]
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

