# Extracted node capacitance report

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gusla.checks.netlist import logical_lines

# Count as ground the supply that ties the substrate, ngspice's two names of node 0 and the name
# that signoff gives a substrate that no port ties
GROUND_NETS = ("VSS", "0", "gnd", "untied_substrate")

# Cut a piece's name NET__PLACE, which an extraction with wire resistance writes, at its first
# double underscore, since a flattened net's name holds only single ones
PIECE_MARK = "__"

# Read a SPICE value as a number with an optional scale suffix and an optional F for farads
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<scale>meg|[tgkmunpfa])?f?", re.I)

# Allow a thousandth of an attofarad above a budget for the rounding of the sum
BUDGET_SLACK_FF = 1e-6


class NodesError(Exception):
    """A netlist or a node list that the report can't use, named with its file, line or net."""


@dataclass(frozen=True)
class Capacitor:
    """One capacitor line of the netlist, its nets as written."""

    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Load:
    """The extracted capacitance on one node of the wiring budget, in fF.

    couplings holds (net, fF) for every other net, largest first, with the net's pieces summed.
    """

    node: object
    name: str
    pieces: int
    ground_ff: float
    couplings: tuple

    @property
    def total_ff(self):
        return self.ground_ff + sum(value for _, value in self.couplings)

    @property
    def over(self):
        return self.total_ff > self.node.budget_ff + BUDGET_SLACK_FF


def farads(text):
    """Return a SPICE value in F, or None where it is no plain number with an optional scale suffix."""
    found = VALUE.fullmatch(text)
    if not found:
        return None
    scale = found.group("scale")
    return float(found.group("number")) * (SCALES[scale.lower()] if scale else 1.0)


def net_key(name):
    """Return the case-free name of the net that a node or piece belongs to.

    Magic writes the nets inside the block in lower case and the ports as the schematic spells
    them, and ngspice reads names in any case, so nets match whatever their case.
    """
    return name.split(PIECE_MARK, 1)[0].lower()


def read_capacitors(path):
    """Return every capacitor of the netlist's one subcircuit.

    Raises NodesError for a file that can't be read, a file without exactly one subcircuit,
    a capacitor outside it and a capacitor line that isn't "Cname net net value".
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "it is not text"
        raise NodesError(f"{path}: can't read the netlist ({reason})") from None

    # Find the one subcircuit
    lines = logical_lines(text)
    starts = [number for number, line in lines if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NodesError(f"{path}: holds {len(starts)} subcircuits, where the flat extraction holds one")

    # Read each capacitor line inside it
    capacitors = []
    inside = False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword.startswith("c"):
            if not inside:
                raise NodesError(f"{path}: line {number}: {line}: a capacitor outside the subcircuit")
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise NodesError(f"{path}: line {number}: {line}: can't read the capacitor, "
                                 "which must be Cname net net value, such as 1.2f or 1.2e-15")
            capacitors.append(Capacitor(words[1], words[2], value))
    return capacitors


def node_load(capacitors, node, path):
    """Sum the capacitance of one node's pieces to ground and to each other net."""
    key = net_key(node.net)
    ground = {net.lower() for net in GROUND_NETS}
    name, pieces, spellings, others = None, set(), {}, {}
    ground_farads = 0.0

    # Add each capacitor on the node to ground or to its other net, leaving out those between two pieces
    for capacitor in capacitors:
        ends = (capacitor.first, capacitor.second)
        keys = tuple(net_key(end) for end in ends)
        if key not in keys:
            continue
        for end in ends:
            if net_key(end) == key:
                pieces.add(end.lower())
                name = name or end.split(PIECE_MARK, 1)[0]
        if keys[0] == keys[1]:
            continue
        other = ends[1] if keys[0] == key else ends[0]
        other_key = net_key(other)
        if other_key in ground:
            ground_farads += capacitor.farads
        else:
            spellings.setdefault(other_key, other.split(PIECE_MARK, 1)[0])
            others[other_key] = others.get(other_key, 0.0) + capacitor.farads
    if not pieces:
        raise NodesError(f"{path}: no capacitor touches the node {node.net} or its pieces {node.net}{PIECE_MARK}*")

    # List the other nets largest first, by name where two are equal
    couplings = sorted(((spellings[other], value * 1e15) for other, value in others.items()),
                       key=lambda pair: (-pair[1], pair[0]))
    return Load(node, name, len(pieces), ground_farads * 1e15, tuple(couplings))


def node_loads(path, nodes):
    """Read a netlist and return the load of every node, in the order of the nodes."""
    capacitors = read_capacitors(path)
    for node in nodes:
        if node.budget_ff is None:
            raise NodesError(f"the node {node.net} has no budget")
    return tuple(node_load(capacitors, node, path) for node in nodes)


def femtofarads_text(value):
    """Write a capacitance in fF to the attofarad, or none."""
    return "none" if value is None else f"{value:.3f}"


def load_text(load):
    """Return one node's table: ground, each other net, the total, its budget and the allowance."""
    node = load.node
    status = "over" if load.over else "pass"
    rows = [("net", "fF"), ("ground", femtofarads_text(load.ground_ff))]
    rows += [(net, femtofarads_text(value)) for net, value in load.couplings]
    rows += [("total", femtofarads_text(load.total_ff)), ("budget", femtofarads_text(node.budget_ff)),
             ("allowance", femtofarads_text(node.allowance_ff))]
    width = max(len(net) for net, _ in rows)
    digits = max(len(value) for _, value in rows)
    pieces = "1 piece" if load.pieces == 1 else f"{load.pieces} pieces"
    lines = [f"{node.net} ({node.title}), {load.name} in {pieces}: {status}"]
    lines += [f"  {net.ljust(width)}  {value.rjust(digits)}" for net, value in rows]
    return "\n".join(lines)


def run_nodes(path, nodes):
    """Print the load of every node against its budget, and return 1 when one is over or the netlist can't be read."""
    try:
        loads = node_loads(path, nodes)
    except NodesError as error:
        print(f"gusla nodes: ERROR: {error}", file=sys.stderr)
        return 1

    # Print each node's table
    grounds = f"{', '.join(GROUND_NETS[:-1])} and {GROUND_NETS[-1]}"
    print(f"gusla nodes: {path}, ground is {grounds}, a net's pieces NET{PIECE_MARK}* summed into NET")
    for load in loads:
        print()
        print(load_text(load))

    # Name the nodes over their budgets
    over = [load.node.net for load in loads if load.over]
    print()
    if over:
        print(f"gusla nodes: over: {', '.join(over)} over {'its budget' if len(over) == 1 else 'their budgets'}")
        return 1
    print(f"gusla nodes: pass: {len(loads)} nodes within their budgets")
    return 0
