# Guard ring and dummy check

import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from gusla import tech
from gusla.checks.connectivity import STACK, connect_cell, connect_plates
from gusla.primitives.row import BODY

# Name the cell kinds as gusla names them
NUMBER = r"\d+(?:p\d+)?"
KINDS = (
    ("transistor", re.compile(rf"(?P<type>nfet|pfet)_w{NUMBER}_l{NUMBER}_f\d+")),
    ("ring", re.compile(rf"(?P<type>ptap|ntap)_ring_w{NUMBER}_h{NUMBER}")),
    ("pair", re.compile(rf"(?P<type>nfet|pfet)_pair_w{NUMBER}_l{NUMBER}_f\d+_d(?P<dummies>\d+)")),
    ("mirror", re.compile(rf"(?P<type>nfet|pfet)_mirror_w{NUMBER}_l{NUMBER}_r\d+to\d+_d(?P<dummies>\d+)")),
    ("resistor", re.compile(rf"res_w{NUMBER}_l{NUMBER}(?:_[a-z]+\d+){{1,2}}_d(?P<dummies>\d+)")),
    ("mim", re.compile(rf"mim_w{NUMBER}_l{NUMBER}_\d+x\d+(?:_[a-z]+\d+){{1,2}}(?P<ring>_ring)?")),
)
MATCHED_ROWS = ("pair", "mirror")

# Tie a resistor array's body and end strips to a ptap ring
RESISTOR_RING = "ptap"

# Give each transistor type its diffusion implant and the ring of its body
DIFFUSION_IMPLANTS = {"nfet": tech.NSDM, "pfet": tech.PSDM}
BODY_RINGS = {"nfet": "ptap", "pfet": "ntap"}
RING_IMPLANTS = {"ptap": tech.PSDM, "ntap": tech.NSDM}

# Read each block instance's netlist name from this GDS property
INSTANCE_NAME = 61

# Leave diffusion out of the tie search, since it would join every net of a row across its gates
TIE_STACK = tuple(layer for layer in STACK if layer != tech.DIFF)


def plural(count, word, words=None):
    """Write a count and a noun in the singular or plural."""
    return f"{count} {word}" if count == 1 else f"{count} {words or word + 's'}"


class CheckError(Exception):
    """A file or cell that the check can't read or classify."""


@dataclass(frozen=True)
class Finding:
    """One fault of a cell, at a point in um."""
    cell: str
    x: float
    y: float
    text: str

    def line(self, path):
        return f"{path}: {self.cell}: ({self.x:.3f}, {self.y:.3f}): {self.text}"


@dataclass
class Gate:
    """One transistor gate: its polygon, its type and the diffusion it sits on."""
    polygon: kdb.Polygon
    type: str
    diffusion: kdb.Polygon

    @property
    def region(self):
        return kdb.Region(self.polygon)


def classify(name):
    """Return the kind of a cell, its type and its dummies a side from its name.

    A resistor array has the type of its ring.  A MIM array has no type, and one dummy a
    side where its name asks for the dummy ring.
    """
    for kind, pattern in KINDS:
        found = pattern.fullmatch(name)
        if found:
            fields = found.groupdict()
            if kind == "resistor":
                return kind, RESISTOR_RING, int(fields["dummies"])
            if kind == "mim":
                return kind, None, 1 if fields["ring"] else 0
            dummies = fields.get("dummies")
            return kind, found.group("type"), int(dummies) if dummies else 0
    raise CheckError(f"{name}: can't classify the cell: its name is none of "
                     "nfet_/pfet_w.._l.._f.., ptap_/ntap_ring_.., nfet_/pfet_pair_.., nfet_/pfet_mirror_.., "
                     "res_w.._l.._.._d.., mim_w.._l.._RxC_..")


class CellLayers:
    """The merged layers of one flattened cell, in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.found = {}

    def __getitem__(self, layer):
        if layer not in self.found:
            index = self.layout.find_layer(*layer)
            region = kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self.found[layer] = region
        return self.found[layer]

    def point(self, box):
        """Return the centre of a box in um."""
        centre = box.center()
        return centre.x * self.dbu, centre.y * self.dbu


def find_gates(layers, name):
    """Return every gate of a cell, poly over diffusion, with its type from the implant."""
    gates = []
    for polygon in (layers[tech.POLY] & layers[tech.DIFF]).each():
        region = kdb.Region(polygon)
        types = [kind for kind, implant in DIFFUSION_IMPLANTS.items() if (region - layers[implant]).is_empty()]
        x, y = layers.point(polygon.bbox())
        if len(types) != 1:
            under = "both nsdm and psdm" if types else "neither nsdm nor psdm"
            raise CheckError(f"{name}: can't classify the gate at ({x:.3f}, {y:.3f}): it lies under {under}")
        diffusion = next(layers[tech.DIFF].interacting(region).each())
        gates.append(Gate(polygon, types[0], diffusion))
    gates.sort(key=lambda gate: (gate.polygon.bbox().left, gate.polygon.bbox().bottom))
    return gates


def ring_holes(layers, ring):
    """Return the tap rings of one type and the area inside their holes.

    A ring is a merged polygon of tap under the ring's implant that has a hole, so a cut
    of any width leaves no ring.
    """
    tap = layers[tech.TAP] & layers[RING_IMPLANTS[ring]]
    closed = kdb.Region([polygon for polygon in tap.each() if polygon.holes() > 0])
    filled = kdb.Region([kdb.Polygon(list(polygon.each_point_hull())) for polygon in closed.each()])
    return closed, filled - tap


def check_rings(layers, name, gates):
    """Report every gate whose diffusion lies outside a closed ring of its body type."""
    findings = []
    holes = {ring: ring_holes(layers, ring)[1] for ring in RING_IMPLANTS}
    for gate in gates:
        ring = BODY_RINGS[gate.type]
        transistor = gate.region + kdb.Region(gate.diffusion)
        if not (transistor - holes[ring]).is_empty():
            x, y = layers.point(gate.polygon.bbox())
            findings.append(Finding(name, x, y, f"{gate.type} gate not enclosed by a closed {ring} ring"))
    return findings


def body_tied_poly(layout, cell, layers, ring):
    """Return the poly of every net that holds tap of a ring type or the body label."""
    extractor, extracted = connect_cell(layout, cell, TIE_STACK)
    body_tap = layers[tech.TAP] & layers[RING_IMPLANTS[ring]]
    tied = kdb.Region()
    for net in extractor.netlist().circuit_by_name(cell.name).each_net():
        tap = extractor.shapes_of_net(net, extracted[tech.TAP], True)
        if BODY in net.expanded_name().split(",") or not (tap & body_tap).is_empty():
            tied += extractor.shapes_of_net(net, extracted[tech.POLY], True)
    return tied


def row_ends(row):
    """Sort a row's gates along the row and name its two ends."""
    xs = [gate.polygon.bbox().center().x for gate in row]
    ys = [gate.polygon.bbox().center().y for gate in row]
    if max(xs) - min(xs) >= max(ys) - min(ys):
        return sorted(row, key=lambda gate: gate.polygon.bbox().center().x), ("left", "right")
    return sorted(row, key=lambda gate: gate.polygon.bbox().center().y), ("bottom", "top")


def end_findings(name, layers, kind, noun, ordered, ends, dummy, dummies):
    """Report each end of a row whose outer elements are not the named number of dummies."""
    findings = []
    for end, flags, outer in ((ends[0], dummy, ordered[0]), (ends[1], dummy[::-1], ordered[-1])):
        count = flags.index(False)
        x, y = layers.point(outer.bbox())
        if count == 0:
            findings.append(Finding(name, x, y, f"{kind} row's {end} end {noun} is not a dummy"))
        elif count != dummies:
            text = f"{kind} row's {end} end holds {plural(count, 'dummy', 'dummies')}, the name asks for {dummies}"
            findings.append(Finding(name, x, y, text))
    return findings


def check_dummies(layout, cell, layers, kind, gate_type, dummies, gates):
    """Report every end of a matched row whose outer gates are not the named number of dummies.

    A dummy is a gate whose poly is wired, through contacts and metal but not through
    diffusion, to tap of its body type or to a metal label B.  The label keeps the
    dummies known in a cell whose ring is gone, which the ring check reports.
    """
    findings = []
    tied = body_tied_poly(layout, cell, layers, BODY_RINGS[gate_type])

    # Group the gates by their diffusion into rows
    rows = {}
    for gate in gates:
        rows.setdefault(gate.diffusion, []).append(gate)
    for row in rows.values():
        ordered, names = row_ends(row)
        dummy = [not tied.interacting(gate.region).is_empty() for gate in ordered]
        if all(dummy):
            x, y = layers.point(ordered[0].diffusion.bbox())
            raise CheckError(f"{cell.name}: can't classify the {kind} row at ({x:.3f}, {y:.3f}): "
                             "every gate is tied to the body")
        findings += end_findings(cell.name, layers, kind, "gate", [gate.polygon for gate in ordered], names,
                                 dummy, dummies)
    return findings


def check_strips(layout, cell, layers, dummies):
    """Report resistor strips outside a closed ptap ring and row ends without dummy strips.

    A strip is a poly shape under the poly resistor marker.  A dummy strip is one whose
    poly is wired to the ring's tap or to a metal label B.
    """
    strips = sorted(layers[tech.POLY].interacting(layers[tech.POLY_RESISTOR]).each(),
                    key=lambda strip: strip.bbox().center().x)
    if len(strips) < 2:
        raise CheckError(f"{cell.name}: can't classify the cell: a resistor array with "
                         f"{plural(len(strips), 'strip')} of poly under the resistor marker")

    # Require every strip inside the ring
    findings = []
    hole = ring_holes(layers, RESISTOR_RING)[1]
    for strip in strips:
        if not (kdb.Region(strip) - hole).is_empty():
            x, y = layers.point(strip.bbox())
            findings.append(Finding(cell.name, x, y, f"resistor strip not enclosed by a closed {RESISTOR_RING} ring"))

    # Count the dummy strips from each end
    tied = body_tied_poly(layout, cell, layers, RESISTOR_RING)
    dummy = [not tied.interacting(kdb.Region(strip)).is_empty() for strip in strips]
    if all(dummy):
        raise CheckError(f"{cell.name}: can't classify the resistor row: every strip is tied to the ring")
    findings += end_findings(cell.name, layers, "resistor", "strip", strips, ("left", "right"), dummy, dummies)
    return findings, len(strips)


def plate_nets(layout, cell):
    """Return the capm units of a cell, the net of each capm and the net of the met3 under it."""
    extractor, capm, met3 = connect_plates(layout, cell)

    # Probe each plate at its centre
    units = sorted(kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.CAPM))).merged().each(),
                   key=lambda unit: (unit.bbox().center().y, unit.bbox().center().x))
    tops, bottoms = [], []
    for unit in units:
        centre = unit.bbox().center()
        top, bottom = extractor.probe_net(capm, centre), extractor.probe_net(met3, centre)
        tops.append(top.cluster_id if top else None)
        bottoms.append(bottom.cluster_id if bottom else None)
    return units, tops, bottoms


def check_mim_ring(layout, cell, layers, ring):
    """Report a MIM array whose outer units are not all dummies where its name asks for the ring.

    A dummy unit is a capm wired to the met3 under it.  The grid is read from the units'
    centres, so a deleted dummy leaves an empty place in the ring.
    """
    units, tops, bottoms = plate_nets(layout, cell)
    if not units:
        raise CheckError(f"{cell.name}: can't classify the cell: a MIM array with no capm")
    if not ring:
        return [], f"{plural(len(units), 'unit')}, no dummy ring asked"

    # Place every unit on the grid of its centres
    places = {}
    for unit, top, bottom in zip(units, tops, bottoms):
        centre = unit.bbox().center()
        places[(centre.x, centre.y)] = (unit, top is not None and top == bottom)
    xs, ys = sorted({x for x, _ in places}), sorted({y for _, y in places})
    if len(xs) < 3 or len(ys) < 3:
        x, y = layers.point(cell.bbox())
        return [Finding(cell.name, x, y, "MIM array has no room for a dummy ring")], ""

    # Require a dummy at every outer place
    findings = []
    outer = [(x, y) for y in ys for x in xs if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    for x, y in outer:
        where = (x * layers.dbu, y * layers.dbu)
        if (x, y) not in places:
            findings.append(Finding(cell.name, *where, "MIM array's ring lacks a dummy unit"))
        elif not places[(x, y)][1]:
            findings.append(Finding(cell.name, *where, "MIM array's outer unit is not a dummy"))
    return findings, f"{plural(len(units), 'unit')} in a ring of {plural(len(outer), 'dummy', 'dummies')}"


def check_cell(layout, cell):
    """Return the findings of one cell and a short account of what passed.

    Raises CheckError for a cell that can't be classified.
    """
    kind, named_type, dummies = classify(cell.name)
    layers = CellLayers(layout, cell)

    # Check the passive arrays on their own
    if kind == "mim":
        return check_mim_ring(layout, cell, layers, dummies)
    if kind == "resistor":
        findings, strips = check_strips(layout, cell, layers, dummies)
        return findings, (f"{plural(strips, 'strip')} in a closed {RESISTOR_RING} ring, "
                          f"{plural(dummies, 'dummy', 'dummies')} at each end")
    gates = find_gates(layers, cell.name)

    # Require a gate of the named type in a transistor, pair or mirror
    if kind != "ring":
        if not gates:
            raise CheckError(f"{cell.name}: can't classify the cell: a {kind} cell with no gate, poly over diffusion")
        for gate in gates:
            if gate.type != named_type:
                x, y = layers.point(gate.polygon.bbox())
                raise CheckError(f"{cell.name}: can't classify the gate at ({x:.3f}, {y:.3f}): "
                                 f"an {gate.type} in a cell named {named_type}")
    findings = check_rings(layers, cell.name, gates)
    account = f"{plural(len(gates), 'gate')} in closed rings"

    # Require a lone ring to be closed
    if kind == "ring":
        closed, _ = ring_holes(layers, named_type)
        if closed.is_empty():
            x, y = layers.point(cell.bbox())
            findings.append(Finding(cell.name, x, y, f"no closed {named_type} ring"))
        account = f"closed {named_type} ring"

    # Count the dummies of a pair or mirror
    if kind in MATCHED_ROWS:
        findings += check_dummies(layout, cell, layers, kind, named_type, dummies, gates)
        account += f", {plural(dummies, 'dummy', 'dummies')} at each end"
    return findings, account


def is_block(cell):
    """Tell whether a top cell is a block, a cell of no primitive's name that holds instances."""
    if cell.is_leaf():
        return False
    try:
        classify(cell.name)
    except CheckError:
        return True
    return False


def block_instances(top):
    """Return the instance names of each cell in a block's top cell, by cell name, and the naming errors.

    Each instance carries its netlist name as GDS property 61.
    """
    names, errors = {}, []
    for instance in top.each_inst():
        name = instance.property(INSTANCE_NAME)
        if not name:
            centre = instance.dbbox().center()
            errors.append(f"{top.name}: the instance of {instance.cell.name} at ({centre.x:.3f}, {centre.y:.3f}) "
                          f"has no name in GDS property {INSTANCE_NAME}")
            name = "unnamed"
        names.setdefault(instance.cell.name, []).append(str(name))

    # Refuse a name on two instances
    every = [name for found in names.values() for name in found if name != "unnamed"]
    for name in sorted(set(every)):
        if every.count(name) > 1:
            errors.append(f"{top.name}: {every.count(name)} instances carry the name {name}")
    return names, errors


def stray_gates(layout, top, layers):
    """Return the gates of a block that no one of its cells draws, in the top cell's coordinates.

    The block is flattened, so poly of the top cell or of one instance over diffusion of
    another is found as well as a whole gate drawn in the top cell.
    """
    drawn, gates = kdb.Region(), {}
    for instance in top.each_inst():
        if instance.cell_index not in gates:
            inner = CellLayers(layout, instance.cell)
            gates[instance.cell_index] = inner[tech.POLY] & inner[tech.DIFF]
        for placement in instance.cell_inst.each_cplx_trans():
            drawn += gates[instance.cell_index].transformed(placement)
    return (layers[tech.POLY] & layers[tech.DIFF]) - drawn


def check_block(layout, top, path):
    """Return the finding lines, the errors and the passed lines of a block.

    Each cell that the top cell holds is checked once, and its lines name every instance
    of it.  The gates outside every cell are reported in the top cell's coordinates.
    """
    names, naming = block_instances(top)
    findings, errors, passed = [], [f"{path}: {error}" for error in naming], []

    # Check each cell once under the names of its instances
    for name in sorted(names):
        users = ",".join(f"{top.name}/{instance}" for instance in sorted(names[name]))
        try:
            found, account = check_cell(layout, layout.cell(name))
        except CheckError as error:
            errors.append(f"{path}: {users} {error}")
            continue
        findings += [f"{path}: {users}: {finding.text}, in {name}: ({finding.x:.3f}, {finding.y:.3f})"
                     for finding in found]
        if not found:
            passed.append(f"{path}: {users} {name}: pass, {account}")

    # Report every gate outside the cells
    layers = CellLayers(layout, top)
    stray = stray_gates(layout, top, layers)
    for gate in stray.each():
        x, y = layers.point(gate.bbox())
        findings.append(Finding(top.name, x, y, "poly over diffusion outside every primitive cell").line(path))
    if stray.is_empty():
        passed.append(f"{path}: {top.name}: pass, {plural(len(names), 'cell')} and no gate outside them")
    return findings, errors, passed


def check_file(path):
    """Return the findings, the errors and the passed cells of one GDS, cell by cell.

    A top cell that is a block is checked through the cells of its instances.
    """
    # Read the layout
    path = Path(path)
    if not path.is_file():
        return [], [f"{path}: no such file"], []
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        return [], [f"{path}: not a readable GDS: {reason}"], []
    cells = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if not cells:
        return [], [f"{path}: holds no cell"], []

    # Check every top cell, so that one cell's error doesn't hide another's findings
    findings, errors, passed = [], [], []
    for cell in cells:
        # Descend into a block
        if is_block(cell):
            found, wrong, fine = check_block(layout, cell, path)
            findings, errors, passed = findings + found, errors + wrong, passed + fine
            continue
        try:
            found, account = check_cell(layout, cell)
        except CheckError as error:
            errors.append(f"{path}: {error}")
            continue
        findings += [finding.line(path) for finding in found]
        if not found:
            passed.append(f"{path}: {cell.name}: pass, {account}")
    return findings, errors, passed


def run_check(paths):
    """Check every GDS, print one line per finding or error, and return the exit status.

    Returns 0 when every cell passes, 1 on a finding and 2 on a file or cell that can't be
    checked.
    """
    started = time.monotonic()
    findings, errors, failed = 0, 0, 0

    # Print each file's findings and passes, and its errors on stderr
    for path in paths:
        found, wrong, passed = check_file(path)
        for line in found + passed:
            print(line, flush=True)
        for line in wrong:
            print(f"gusla check: {line}", file=sys.stderr, flush=True)
        findings += len(found)
        errors += len(wrong)
        failed += bool(found or wrong)
    verdict = "fail" if findings or errors else "pass"
    print(f"gusla check: {verdict}: {plural(findings, 'finding')} and {plural(errors, 'error')} in {failed} of "
          f"{plural(len(paths), 'file')}, {time.monotonic() - started:.1f} s", flush=True)
    if errors:
        return 2
    return 1 if findings else 0
