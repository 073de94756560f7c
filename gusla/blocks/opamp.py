# Two-stage Miller op-amp block

import os
from pathlib import Path

from gusla import route, tech
from gusla.blocks.cgm_bias import CgmBias
from gusla.blocks.netlist import Block, Instance, SizesError, device, mos_cells, read_sizes, value
from gusla.blocks.placement import Placed, block_gds, block_lef, cell_drawing, flatten
from gusla.checks.netlist import check_text
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mim import MimArray
from gusla.primitive import Box, Drawing
from gusla.primitives.mirror import Mirror
from gusla.primitives.resistor import ResistorArray

SIZES = Path("gusla/blocks/opamp_sizes.toml")

# Name the routing metal of each pin layer
METAL_NAMES = {tech.MET1: "met1", tech.MET2: "met2", tech.MET3: "met3", tech.MET4: "met4"}


def miller_half(w, l, rows, columns):
    """Return the MIM array of half of Cc, half of the sized array's columns.

    Cc is two such arrays joined in the block, because one array's units share one top
    plate bus and can't be split into two capacitors.
    """
    if isinstance(columns, bool) or not isinstance(columns, int) or columns % 2:
        raise ValueError(f"columns = {columns!r} can't be split into two equal arrays: allowed an even "
                         "whole number")
    return MimArray(w, l, rows, columns // 2)


class Opamp(Block):
    """The two-stage Miller op-amp with a constant-gm bias and a class-AB output.

    The PMOS pair M1, M2 with its tail M5 drives the NMOS mirror M3, M4, whose output G6
    is the gate of the pull-down M6.  The pair's n-well is on VDD, so that its gates load the
    tail node little.  The floating source MB1, MB2 between G6 and G7, fed by M8 and sunk by
    M9, drives the pull-up M7.  M8 mirrors the replica diode M16, whose current M17 sinks from
    NB as M9 does, so that feed and sink carry the same current whatever the bias core's
    mismatch.  The cascode M18, a copy of MB1 on VB1, holds M17's drain at G6's level, so that
    a VDD ripple on the diode's node PF leaves M17's current alone.  Two translinear loops set the output
    current: M11 on M12 against MB1 on M6, and M14 under M15 against MB2 under M7.  Cc
    runs from OUT to node CZ and Rz from CZ to G6.  Cc is two equal MIM arrays in parallel, so
    that half of it can be opened, each with its met3 bottom plate on OUT.  Rz and the bias
    resistor Rb are units of one resistor array.
    """

    name = "opamp"
    ports = ("VDD", "VSS", "INP", "INN", "OUT")
    title = "two-stage Miller op-amp, constant-gm bias, class-AB output"

    def __init__(self, path=SIZES):
        self.path = Path(path)
        data = read_sizes(self.path)
        cells = mos_cells(data, self.path)

        # Build each section's cell, naming the section in a refusal
        part = "pair"
        try:
            pair = data["pair"]
            self.pair = DiffPair(value(data, path, "pair", "type"), value(data, path, "pair", "w"),
                                 value(data, path, "pair", "l"), value(data, path, "pair", "fingers"),
                                 pair.get("dummies", 1))
            part = "mirror"
            load = data["mirror"]
            self.load = Mirror(value(data, path, "mirror", "type"), value(data, path, "mirror", "w"),
                               value(data, path, "mirror", "l"), tuple(value(data, path, "mirror", "ratio")),
                               load.get("dummies", 1))
            part = "miller"
            self.miller = miller_half(value(data, path, "miller", "w"), value(data, path, "miller", "l"),
                                      value(data, path, "miller", "rows"), value(data, path, "miller", "columns"))
            part = "resistors"
            self.resistors = ResistorArray(
                value(data, path, "resistors", "w"), value(data, path, "resistors", "l"),
                (("RZ", value(data, path, "resistors", "rz_units")),
                 ("RB", value(data, path, "resistors", "rb_units"))),
                data["resistors"].get("dummies", 1))
        except ValueError as error:
            if isinstance(error, SizesError):
                raise
            raise SizesError(f"{path}: [{part}] {error}") from None
        names = ("M5", "M6", "M7", "MB1", "MB2", "M8", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16",
                 "M17", "M18")
        self.parts = {name: device(cells, self.path, name) for name in names}
        self.bias = CgmBias(data, cells, self.path)

    def instances(self):
        part = self.parts
        return [
            # Input pair, tail and load mirror
            Instance("XPAIR", self.pair, ("LOAD", "G6", "INN", "INP", "TAIL", "VDD")),
            Instance("XM5", part["M5"], ("TAIL", "PB", "VDD", "VDD")),
            Instance("XLOAD", self.load, ("LOAD", "G6", "VSS", "VSS")),

            # Class-AB output and its floating source
            Instance("XM6", part["M6"], ("OUT", "G6", "VSS", "VSS")),
            Instance("XM7", part["M7"], ("OUT", "G7", "VDD", "VDD")),
            Instance("XMB1", part["MB1"], ("G7", "VB1", "G6", "VSS")),
            Instance("XMB2", part["MB2"], ("G6", "VB2", "G7", "VDD")),
            Instance("XM8", part["M8"], ("G7", "PF", "VDD", "VDD")),
            Instance("XM9", part["M9"], ("G6", "NB", "VSS", "VSS")),
            Instance("XM16", part["M16"], ("PF", "PF", "VDD", "VDD")),
            Instance("XM17", part["M17"], ("PC", "NB", "VSS", "VSS")),
            Instance("XM18", part["M18"], ("PF", "VB1", "PC", "VSS")),

            # Translinear references
            Instance("XM10", part["M10"], ("VB1", "PB", "VDD", "VDD")),
            Instance("XM11", part["M11"], ("VB1", "VB1", "N12", "VSS")),
            Instance("XM12", part["M12"], ("N12", "N12", "VSS", "VSS")),
            Instance("XM13", part["M13"], ("VB2", "NB", "VSS", "VSS")),
            Instance("XM14", part["M14"], ("VB2", "VB2", "N15", "VDD")),
            Instance("XM15", part["M15"], ("N15", "N15", "VDD", "VDD")),

            # Compensation and bias
            Instance("XCC1", self.miller, ("CZ", "OUT")),
            Instance("XCC2", self.miller, ("CZ", "OUT")),
            Instance("XRES", self.resistors, ("CZ", "G6", "VDD", "RS", "VSS")),
            Instance("XBIAS", self.bias, ("VDD", "VSS", "PB", "NB", "RS")),
        ]

    def netlist(self):
        """Return the op-amp's netlist with its generated header."""
        header = [f"opamp: {self.title}",
                  f"Generated by gusla.blocks.opamp (gusla build) from {os.path.relpath(self.path)}. Do not edit:",
                  "change the sizing, run gusla size and then gusla build."]
        return self.spice(header)


def write_layout(sizes=SIZES, out="build/gds/opamp.gds", lef="build/lef/opamp.lef"):
    """Write the op-amp's layout and its LEF from the same description as its netlist, and return their paths."""
    layout = OpampLayout(Opamp(sizes))
    paths = []
    for path, content in ((Path(out), layout.gds()), (Path(lef), layout.lef().encode())):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(content)
        paths.append(path)
    return paths


def write_netlist(sizes=SIZES, out="build/spice/opamp.spice"):
    """Write the op-amp's netlist after checking it holds no ideal element, and return its path."""
    text = Opamp(sizes).netlist()
    found = check_text(text)
    if found:
        raise SizesError(f"the op-amp netlist holds {len(found)} refused lines, first {found[0]}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# Space the cells as the spacing study measured them with signoff's DRC
# The Cc arrays keep the 1.2 um between bottom plates, and everything keeps 1.2 um from a MIM
# array, since met3 runs over the other cells.
PFET_GAP = 2.0
NFET_GAP = 1.0
NFET_PFET_GAP = 0.8
MOS_RESISTOR_GAP = 0.8
MOS_MIM_GAP = 1.2
RESISTOR_MIM_GAP = 1.2
MIM_GAP = 1.2
GAPS = {frozenset(("pfet",)): PFET_GAP, frozenset(("nfet",)): NFET_GAP, frozenset(("nfet", "pfet")): NFET_PFET_GAP,
        frozenset(("nfet", "resistor")): MOS_RESISTOR_GAP, frozenset(("pfet", "resistor")): MOS_RESISTOR_GAP,
        frozenset(("nfet", "mim")): MOS_MIM_GAP, frozenset(("pfet", "mim")): MOS_MIM_GAP,
        frozenset(("resistor", "mim")): RESISTOR_MIM_GAP, frozenset(("mim",)): MIM_GAP}

# Keep the edges free for the supply risers
EDGE = 2.5

# Size the rails, straps, channel tracks and risers
RAIL_WIDTH = 1.5
STRAP_WIDTH = 1.2
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 0.8
RISER_WIDTH = 0.4
SUPPLY_RISER_WIDTH = 0.8
MET4_WIDTH = 0.5

# Step a riser along its pin, then on a met2 jog beyond the pin's end, until it clears the wiring drawn before it
RISER_STEP = 0.05
JOG_REACH = 4.0

# Shift the pull-up's chain past the gate risers
CHAIN_SHIFT = 0.5

# Name the start-up node inside the bias generator
START = "XBIAS/SU"

# Order the rows from the left, each cell as (name, flip_x, flip_y)
# The load mirror and M9 start the first NMOS row under the pair. MB1 stands under MB2, M6 under
# M7, and the translinear references M12 and M11 beside M6 as M15 and M14 stand beside M7, each
# in the orientation of the device it copies. M17 ends the second NMOS row near M18, and M5 is
# turned top to bottom, its drain down to the pair's source.
SECOND_NMOS = (("XMC3", False, True), ("XMC4", False, True), ("XMS2", False, True), ("XMS3", False, True),
               ("XM13", False, True), ("XM17", False, True))
LOAD_NMOS = (("XLOAD", False, False), ("XM9", False, False))
OUTPUT_NMOS = (("XM18", False, False), ("XMB1", False, False), ("XM6", True, False), ("XM12", False, False),
               ("XM11", False, False))
LOWER_PMOS = (("XPAIR", False, True), ("XM8", False, True), ("XMB2", False, True), ("XM7", True, True),
              ("XM15", False, True), ("XM14", False, True))
UPPER_PMOS = (("XMC1", False, False), ("XM5", False, True), ("XMC2", False, False), ("XM16", True, False),
              ("XM10", False, False))

ROWS = SECOND_NMOS + LOAD_NMOS + OUTPUT_NMOS + LOWER_PMOS + UPPER_PMOS
FLIPS = {name: (flip_x, flip_y) for name, flip_x, flip_y in ROWS}

# Name the tracks of each channel, from the bottom up
# Lay G6 and G7 between tracks that run beside them nowhere, G7 near the PMOS row that holds three of its pins.
CHANNEL_B = ("RS", "PC", "SU", "PB", "VB2", "NB")
CHANNEL_A = ("PC", "N12", "NB", "VB1", "VB2", "INP", "INN", "LOAD", "G6", "OUT", "G7", "N15", "PF")
CHANNEL_C = ("PB", "SU", "VSS")

# Name the metal above each routing metal
ABOVE = {"met1": "met2", "met2": "met3", "met3": "met4"}

# Index the wiring in columns of this width, to find a shape's neighbours
COLUMN = 5.0


def cell_kind(cell):
    """Return the spacing kind of a primitive: nfet, pfet, resistor or mim."""
    if isinstance(cell, ResistorArray):
        return "resistor"
    if isinstance(cell, MimArray):
        return "mim"
    return cell.type


def box_gap(first, second):
    """Return the distance between two boxes, negative where they overlap."""
    dx = max(first.left - second.right, second.left - first.right)
    dy = max(first.bottom - second.top, second.bottom - first.top)
    if dx > 0 and dy > 0:
        return round((dx * dx + dy * dy) ** 0.5, 3)
    return round(max(dx, dy), 3)


def centre(box):
    """Return the x of a box's centre."""
    return (box.left + box.right) / 2


def steps(preferred, low, high):
    """Return preferred, where it lies from low to high, and the x values a riser step apart about it, nearest first."""
    preferred = min(max(tech.snap(preferred), low), high)
    found = {preferred, tech.snap(low), tech.snap(high)}
    for direction in (1, -1):
        x = preferred + direction * RISER_STEP
        while low - 1e-9 <= x <= high + 1e-9:
            found.add(tech.snap(x))
            x += direction * RISER_STEP
    return sorted(found, key=lambda x: (abs(x - preferred), x))


# Space each metal's shapes and each via's cuts by its rule
METAL_SPACE = {tech.MET2: route.metal("met2").space, tech.MET3: route.metal("met3").space}
CUTS = {via.layer: via.space for via in route.VIAS.values()}
SPACE = {**METAL_SPACE, **CUTS}


class Occupancy:
    """The met2, met3 and via shapes that the block's cells and routes hold, by net, indexed by column.

    A keep-out is a zone that other nets keep their spacing from, and that its own net may enter.
    """

    def __init__(self):
        self.columns = {layer: {} for layer in SPACE}

    def add(self, layer, net, box, keepout=False):
        """Enter a shape, and return its entry."""
        entry = (net, box, keepout)
        for column in range(int(box.left // COLUMN) - 1, int(box.right // COLUMN) + 2):
            self.columns[layer].setdefault(column, []).append(entry)
        return entry

    def remove(self, layer, entry):
        """Take an entry out again."""
        for found in self.columns[layer].values():
            if any(item is entry for item in found):
                found[:] = [item for item in found if item is not entry]

    def near(self, layer, box):
        """Return every shape on a layer in the columns about a box, once each."""
        found = {}
        for column in range(int(box.left // COLUMN), int(box.right // COLUMN) + 1):
            for entry in self.columns[layer].get(column, []):
                found[id(entry)] = entry
        return list(found.values())

    def faults(self, layer, net, box):
        """Return (other net, gap, box) for each shape that a box on a net would stand too close to.

        Two cuts of a via must stand apart or on one another, since cuts that overlap make a longer one.
        """
        space = SPACE[layer]
        found = []
        for other, placed, keepout in self.near(layer, box):
            gap = box_gap(box, placed)
            if layer in CUTS:
                if box != placed and gap < space - 1e-9:
                    found.append((other, gap, placed))
            elif other != net or net is None:
                if gap < space - 1e-9:
                    found.append((other, gap, placed))
            elif not keepout and 1e-9 < gap < space - 1e-9:
                found.append((other, gap, placed))
        return found

    def clear(self, net, drawing):
        """Return whether every met2, met3 and via shape of a drawing on a net keeps its spacing to the shapes held."""
        return not any(self.faults(layer, net, box) for layer in self.columns
                       for box in drawing.shapes.get(layer, []))


class OpampLayout:
    """The op-amp's layout: its primitives placed in bands and wired net by net.

    From the bottom up: the VSS rail, the resistor array with Cc beside it, channel B, the
    second and first NMOS rows about the VSS strap, channel A, the first and second PMOS rows
    about the VDD strap, channel C, the start-up pull-up's row and the VDD rail.  Each row
    turns its drains and gates to the channel beside it.  Wires between cells run on met2
    along the channels and straps and on met3 across the rows, Cc's top plate on met4.

    Cells stand where their neighbours' extents and pins put them, and each riser stands at
    the first point along its pin, or beyond the pin on a met2 jog, that clears the wiring
    drawn before it, so that a re-sizing moves the routes with the cells.
    """

    def __init__(self, opamp):
        self.opamp = opamp
        self.instances = {instance.name: instance for instance in flatten(opamp)}
        self.placed = {}
        self.drawing = Drawing()
        self.occupied = Occupancy()
        self.reserved = {}
        self.trunks = {}
        self.floorplan()
        self.wire()

    def place(self, name, x, y, flip_x=False, flip_y=False):
        """Place an instance with the lower left corner of its extent at x, y."""
        placed = Placed(self.instances[name], tech.snap(x), tech.snap(y), flip_x, flip_y)
        self.placed[name] = placed
        return placed

    def lefts(self, entries, x, gap):
        """Return the left x of each cell of a row of (name, flip_x, flip_y) from x, without placing it."""
        found = {}
        for name, _, _ in entries:
            found[name] = tech.snap(x)
            x = found[name] + Placed(self.instances[name], 0, 0).width + gap
        return found

    def row(self, entries, x, y, gap, top=None):
        """Place a row of (name, flip_x, flip_y) from x with a gap between cells, every cell's bottom at y.

        With top given, every cell's top stands at top instead.
        """
        return [self.place(name, left, y if top is None else top - Placed(self.instances[name], 0, 0).height,
                           flip_x, flip_y)
                for (name, flip_x, flip_y), left in zip(entries, self.lefts(entries, x, gap).values())]

    def channel(self, names, bottom):
        """Return the y of each named track of a channel whose lowest track is a margin above bottom."""
        first = tech.snap_up(bottom + CHANNEL_MARGIN)
        return {name: round(first + index * TRACK_PITCH, 3) for index, name in enumerate(names)}

    def floorplan(self):
        ms1 = sorted(name for name in self.instances if name.startswith("XMS1"))

        # Place the VSS rail and the resistor array
        resistor_bar = Placed(self.instances["XRES"], 0, 0).pin("B", "bottom")[1]
        resistors = self.place("XRES", EDGE, RAIL_WIDTH - resistor_bar.top, flip_x=True)
        self.vss_rail = Box(0, 0, resistors.extent.right, RAIL_WIDTH)

        # Place channel B and the second NMOS row, drains and gates down
        self.tracks_b = self.channel(CHANNEL_B, resistors.extent.top)
        bottom = tech.snap_up(max(self.tracks_b.values()) + CHANNEL_MARGIN)
        lower_n = self.row(SECOND_NMOS, EDGE, bottom, NFET_GAP)

        # Place the VSS strap and the first NMOS row, drains and gates up
        vss_strap = tech.snap_up(max(placed.extent.top for placed in lower_n) + STRAP_WIDTH / 2)
        bottom = tech.snap_up(vss_strap + STRAP_WIDTH)

        # Stand the first NMOS row's cells against channel A, so that their risers are short
        top = bottom + max(Placed(self.instances[name], 0, 0).height for name, _, _ in LOAD_NMOS + OUTPUT_NMOS)

        # Stand the mirror's output under the pair's output, so that both drop to G6 at one x
        lower_p = self.lefts(LOWER_PMOS, EDGE, PFET_GAP)
        pair = Placed(self.instances["XPAIR"], lower_p["XPAIR"], 0, *FLIPS["XPAIR"]).pin("D2")[1]
        load = Placed(self.instances["XLOAD"], 0, 0, *FLIPS["XLOAD"]).pin("DOUT")[1]
        upper_n = self.row(LOAD_NMOS, max(EDGE, centre(pair) - centre(load)), bottom, NFET_GAP, top)

        # Stand MB1 under MB2, clear of M9
        mb2 = lower_p["XMB2"] + Placed(self.instances["XMB2"], 0, 0).width / 2
        mb1 = self.lefts(OUTPUT_NMOS, 0, NFET_GAP)["XMB1"] + Placed(self.instances["XMB1"], 0, 0).width / 2
        start = max(mb2 - mb1, upper_n[-1].extent.right + NFET_GAP)
        upper_n += self.row(OUTPUT_NMOS, start, bottom, NFET_GAP, top)

        # Run the VSS strap under the NMOS rows
        nmos = lower_n + upper_n
        self.vss_strap = Box(EDGE, vss_strap - STRAP_WIDTH / 2, max(placed.extent.right for placed in nmos),
                             vss_strap + STRAP_WIDTH / 2)

        # Stand Cc beside the resistor array, right of every cell at its height and of the strap where it reaches it
        height = Placed(self.instances["XCC1"], 0, 0).height
        beside = [placed for placed in self.placed.values()
                  if placed.extent.bottom < height + GAPS[frozenset((cell_kind(placed.cell), "mim"))]]
        if self.vss_strap.bottom < height + METAL_SPACE[tech.MET2]:
            beside += nmos
        left = max(placed.extent.right + GAPS[frozenset((cell_kind(placed.cell), "mim"))] for placed in beside)
        first = self.place("XCC1", tech.snap_up(left), 0, flip_y=True)
        self.place("XCC2", first.extent.right + MIM_GAP, 0, flip_y=True)

        # Place channel A and the first PMOS row, drains and gates down
        self.tracks_a = self.channel(CHANNEL_A, max(placed.extent.top for placed in upper_n))
        bottom = tech.snap_up(max(self.tracks_a.values()) + CHANNEL_MARGIN)
        lower_p = self.row(LOWER_PMOS, EDGE, bottom, PFET_GAP)

        # Place the VDD strap and the second PMOS row, drains and gates up, M5 over the pair's source
        top = max(placed.extent.top for placed in lower_p)
        vdd_strap = tech.snap_up(top + PFET_GAP / 2)
        bottom = tech.snap_up(top + PFET_GAP)
        upper_p = self.row(UPPER_PMOS, EDGE, bottom, PFET_GAP)

        # Place channel C and the start-up pull-up's row, drains and gates down
        self.tracks_c = self.channel(CHANNEL_C, max(placed.extent.top for placed in upper_p))
        bottom = tech.snap_up(max(self.tracks_c.values()) + CHANNEL_MARGIN)
        top_row = self.row([(name, False, True) for name in ms1], EDGE, bottom, PFET_GAP)

        # Close the block with the VDD rail and the edge risers' margin
        right = max(placed.extent.right for placed in self.placed.values()) + EDGE
        self.width = tech.snap_up(right)
        rail = tech.snap_up(max(placed.extent.top for placed in top_row))
        self.vdd_rail = Box(0, rail, self.width, rail + RAIL_WIDTH)
        self.vdd_strap = Box(EDGE, vdd_strap - STRAP_WIDTH / 2, self.width, vdd_strap + STRAP_WIDTH / 2)
        self.height = self.vdd_rail.top
        self.check_spacing()

    def check_spacing(self):
        """Refuse a floorplan in which two cells stand closer than their kinds' spacing."""
        placed = sorted(self.placed.values(), key=lambda item: item.name)
        for index, first in enumerate(placed):
            for second in placed[index + 1:]:
                need = GAPS[frozenset((cell_kind(first.cell), cell_kind(second.cell)))]
                gap = box_gap(first.extent, second.extent)
                if gap < need - 1e-9:
                    raise ValueError(f"{first.name} and {second.name} stand {gap:.3f} um apart: allowed at least "
                                     f"{need} um between a {cell_kind(first.cell)} and a {cell_kind(second.cell)}")

    def pin_point(self, net, name, port, side=None, x=None, y=None):
        """Return a pin's metal and a point on it, after checking that the pin is on the net."""
        placed = self.placed[name]
        found = placed.net(port)
        if found != net:
            raise ValueError(f"{name}.{port} is on {found}, not on {net}")
        layer, box = placed.pin(port, side)
        px = tech.snap((box.left + box.right) / 2) if x is None else tech.snap(x)
        py = tech.snap((box.bottom + box.top) / 2) if y is None else tech.snap(y)
        return METAL_NAMES[layer], px, py

    def extend(self, drawing, net, y, x):
        """Draw the piece of a net's met2 track at y that reaches x from the points it reaches already."""
        xs = self.trunks.get((net, y))
        if xs and not min(xs) - 1e-9 <= x <= max(xs) + 1e-9:
            end = min(xs) if x < min(xs) else max(xs)
            route.path(drawing, "met2", [(end, y), (x, y)], TRACK_WIDTH)

    def trunk(self, net, y, x):
        """Run a net's met2 track at y on to x, clear of the wiring, and mark the point."""
        self.draw_clear(net, lambda drawing: self.extend(drawing, net, y, x))
        self.trunks.setdefault((net, y), []).append(x)

    def commit(self, net, drawing):
        """Copy a net's drawing into the block, and hold its met2, met3 and via shapes."""
        self.drawing.merge(drawing)
        for layer in self.occupied.columns:
            for box in drawing.shapes.get(layer, []):
                self.occupied.add(layer, net, box)

    def attempt(self, net, draw):
        """Draw a net's route into a scratch drawing, and keep it where it clears the wiring."""
        scratch = Drawing()
        draw(scratch)
        if not self.occupied.clear(net, scratch):
            return False
        self.commit(net, scratch)
        return True

    def draw_clear(self, net, draw):
        """Draw a net's route that must clear the wiring, or raise ValueError."""
        if not self.attempt(net, draw):
            raise ValueError(f"a route of {net} stands too close to the wiring drawn before it")

    def reach(self, metal, box, x=None):
        """Return the range of x along a pin where a via stack's pad stays on it, and the preferred x."""
        half = route.landing(metal, above=ABOVE[metal]) / 2 if metal in ABOVE else RISER_WIDTH / 2
        middle = tech.snap(centre(box))
        low, high = tech.snap_up(box.left + half), tech.snap(box.right - half)
        if low > high:
            low = high = middle
        return low, high, middle if x is None else tech.snap(x)

    def drop(self, net, name, port, track, side=None, x=None, y=None):
        """Join a pin to a track: a via stack at the pin, a met3 riser to the track and a via there.

        The riser stands at x, or else at the pin's middle, or at the nearest point along the pin
        that clears the wiring, or else beyond the pin's end on a met2 jog.  Returns the riser's x.
        """
        metal, _, py = self.pin_point(net, name, port, side, x, y)
        _, box = self.placed[name].pin(port, side)
        low, high, preferred = self.reach(metal, box, x)

        def route_at(anchor, at):
            def draw(drawing):
                if abs(anchor - at) > 1e-9:
                    if metal != "met2":
                        route.via_stack(drawing, anchor, py, metal, "met2")
                    route.path(drawing, "met2", [(anchor, py), (at, py)], TRACK_WIDTH)
                    route.via_stack(drawing, at, py, "met2", "met3")
                elif metal != "met3":
                    route.via_stack(drawing, at, py, metal, "met3")
                if abs(py - track) > 1e-9:
                    route.path(drawing, "met3", [(at, py), (at, track)], RISER_WIDTH)
                route.via_stack(drawing, at, track, "met2", "met3")
                self.extend(drawing, net, track, at)
            return draw

        # Try the points along the pin, then jogs beyond either end long enough to part their two pads on met2
        along = [(at, at) for at in steps(preferred, low, high)]
        shortest = tech.snap_up((route.landing("met2", below="met1") + route.landing("met2", above="met3")) / 2
                                + METAL_SPACE[tech.MET2])
        beyond = [(high, at) for at in steps(high, high + shortest, high + JOG_REACH)]
        beyond += [(low, at) for at in steps(low, low - JOG_REACH, low - shortest)]
        if metal == "met3":
            beyond = []
        beyond.sort(key=lambda item: abs(item[1] - preferred))
        for anchor, at in along + beyond:
            if self.attempt(net, route_at(anchor, at)):
                self.trunks.setdefault((net, track), []).append(at)
                for layer, entry in self.reserved.pop((name, port), []):
                    self.occupied.remove(layer, entry)
                return at
        raise ValueError(f"{name}.{port} on {net} finds no clear riser to its track at y = {track:.3f} um")

    def join(self, net, first, second):
        """Join two pins straight across on met3, at the first x over both that clears the wiring."""
        points = [self.pin_point(net, name, port) for name, port in (first, second)]
        ranges = [self.reach(metal, self.placed[name].pin(port)[1])
                  for (metal, _, _), (name, port) in zip(points, (first, second))]
        low, high = max(found[0] for found in ranges), min(found[1] for found in ranges)
        if low > high:
            raise ValueError(f"{first[0]}.{first[1]} and {second[0]}.{second[1]} share no x to join {net} straight "
                             "across")

        def route_at(at):
            def draw(drawing):
                for metal, _, py in points:
                    route.via_stack(drawing, at, py, metal, "met3")
                route.path(drawing, "met3", [(at, py) for _, _, py in points], RISER_WIDTH)
            return draw

        for at in steps((low + high) / 2, low, high):
            if self.attempt(net, route_at(at)):
                return at
        raise ValueError(f"{net} finds no clear x to join {first[0]}.{first[1]} to {second[0]}.{second[1]}")

    def link(self, net, low, high):
        """Join a net's tracks in two channels by a met3 riser, at the first clear x from their nearest ends."""
        spans = [self.trunks.get((net, y)) for y in (low, high)]
        if not all(spans):
            raise ValueError(f"{net} has no pin on its track at y = {low if not spans[0] else high:.3f} um to link")

        # Prefer the middle of the stretch where both tracks run, or of the gap between them
        inner = (max(min(spans[0]), min(spans[1])), min(max(spans[0]), max(spans[1])))
        preferred = tech.snap(sum(inner) / 2)

        def route_at(at):
            def draw(drawing):
                route.path(drawing, "met3", [(at, low), (at, high)], RISER_WIDTH)
                for y in (low, high):
                    route.via_stack(drawing, at, y, "met2", "met3")
                    self.extend(drawing, net, y, at)
            return draw

        for at in steps(preferred, EDGE, self.width - EDGE):
            if self.attempt(net, route_at(at)):
                for y in (low, high):
                    self.trunks[(net, y)].append(at)
                return at
        raise ValueError(f"{net} finds no clear column to link its tracks at y = {low:.3f} and {high:.3f} um")

    def diode(self, net, name, track):
        """Join a transistor's gate to its drain on met2 and drop the drain to a track."""
        _, gate_x, gate_y = self.pin_point(net, name, "G")
        _, drain_x, drain_y = self.pin_point(net, name, "D")

        def draw(drawing):
            for x, y in ((gate_x, gate_y), (drain_x, drain_y)):
                route.via_stack(drawing, x, y, "met1", "met2")
            route.path(drawing, "met2", [(gate_x, gate_y), (drain_x, gate_y), (drain_x, drain_y)], TRACK_WIDTH)
        self.draw_clear(net, draw)
        return self.drop(net, name, "D", track)

    def tie(self, net, name, port, target, side=None, x=None):
        """Tie a met1 pin to a met2 strap or a met1 bar beyond it by a met2 run, with a via at the pin.

        The run stands at x, or at the pin's middle, or at the nearest point along the pin that clears the wiring.
        """
        metal, _, py = self.pin_point(net, name, port, side, x)
        _, box = self.placed[name].pin(port, side)
        if max(box.left, target.left) >= min(box.right, target.right):
            raise ValueError(f"{name}.{port} stands beyond the ends of the {net} strap or bar it is tied to")
        low, high, preferred = self.reach(metal, Box(max(box.left, target.left), box.bottom,
                                                     min(box.right, target.right), box.top), x)
        end = tech.snap((target.bottom + target.top) / 2)

        def route_at(at):
            def draw(drawing):
                route.via_stack(drawing, at, py, metal, "met2")
                route.path(drawing, "met2", [(at, py), (at, end)], TRACK_WIDTH)
            return draw

        for at in steps(preferred, low, high):
            if self.attempt(net, route_at(at)):
                return at, end
        raise ValueError(f"{name}.{port} finds no clear point to tie it to the {net} strap or bar beyond it")

    def jumper(self, net, name, port, side):
        """Join a cell's source to its ring bar on the same net by a met2 run with a via at each end."""
        px, end = self.tie(net, name, port, self.placed[name].pin("B", side)[1])
        self.draw_clear(net, lambda drawing: route.via_stack(drawing, px, end, "met1", "met2"))

    def supply_ties(self, net, names, strap, side):
        """Tie each cell's ring bar on a side, and its source where it is on the net, to a supply strap."""
        for name in names:
            placed = self.placed[name]
            bar = placed.pin("B", side)[1]
            self.tie(net, name, "B", strap, side, x=bar.left + 1.0)
            if placed.net("S") == net:
                _, box = placed.pin("S")
                self.tie(net, name, "S", strap, x=(box.left + box.right) / 2)

    def wire(self):
        self.keep_out()
        self.reserve()
        self.wire_supplies()
        self.wire_compensation()
        self.wire_signals()
        self.wire_bias()
        self.wire_links()
        self.draw_pins()

    def keep_out(self):
        """Hold the cells' own met2 and met3, and keep other nets' met3 1.2 um from Cc and their met2 from under it.

        A shape of a cell is on the net of the pin that it touches, and bars every net where it touches none.
        """
        for name, placed in sorted(self.placed.items()):
            drawing = cell_drawing(placed.cell)
            for layer in self.occupied.columns:
                pins = [(port, placed.place(box)) for port, pin_layer, box in drawing.pins if pin_layer == layer]
                for box in drawing.shapes.get(layer, []):
                    box = placed.place(box)
                    nets = {placed.net(port) for port, pin in pins if box_gap(box, pin) <= 0}
                    self.occupied.add(layer, nets.pop() if len(nets) == 1 else None, box)
            if isinstance(placed.cell, MimArray):
                zone = placed.extent.grown(MOS_MIM_GAP - METAL_SPACE[tech.MET3])
                self.occupied.add(tech.MET3, placed.net("C_BOTTOM"), zone, keepout=True)
                self.occupied.add(tech.MET2, None, placed.extent, keepout=True)

    def reserve(self):
        """Keep a via stack's place on each narrow pin of a transistor for the pin's own net, until its riser stands.

        A riser can't move along a gate pad or a one-column drain, so other nets' routes leave its place free.
        """
        sides = {tech.MET2: route.landing("met2", below="met1", above="met3"),
                 tech.MET3: route.landing("met3", below="met2")}
        for name, placed in sorted(self.placed.items()):
            for port in ("D", "G", "S"):
                if port not in placed.cell.ports:
                    continue
                for layer, box in placed.pins(port):
                    if box.width > 2 * sides[tech.MET3]:
                        continue
                    x, y = tech.snap(centre(box)), tech.snap((box.bottom + box.top) / 2)
                    for metal, side in sides.items():
                        pad = Box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
                        entry = self.occupied.add(metal, placed.net(port), pad, keepout=True)
                        self.reserved.setdefault((name, port), []).append((metal, entry))

    def wire_supplies(self):
        placed = self.placed
        c = self.tracks_c

        # Draw the rails and straps
        for box, net in ((self.vss_rail, "VSS"), (self.vss_strap, "VSS"), (self.vdd_strap, "VDD"),
                         (self.vdd_rail, "VDD")):
            self.draw_clear(net, lambda drawing: drawing.add(tech.MET2, box))

        # Tie the NMOS rows to the VSS strap, and the resistor array's ring to the VSS rail
        self.supply_ties("VSS", [name for name, _, _ in LOAD_NMOS + OUTPUT_NMOS], self.vss_strap, "bottom")
        self.supply_ties("VSS", [name for name, _, _ in SECOND_NMOS], self.vss_strap, "top")
        bar = placed["XRES"].pin("B", "bottom")[1]
        points = []
        x = bar.left + 1.0
        while x < bar.right - 1.0:
            points.append((tech.snap(x), tech.snap((bar.bottom + bar.top) / 2)))
            x += 5.0

        def ring_vias(drawing):
            for px, py in points:
                route.via_stack(drawing, px, py, "met1", "met2")
        self.draw_clear("VSS", ring_vias)

        # Join the VSS rail, strap and the start-up gates' track up the left edge
        edge = tech.snap(EDGE / 2)
        rail = tech.snap((self.vss_rail.bottom + self.vss_rail.top) / 2)
        strap = tech.snap((self.vss_strap.bottom + self.vss_strap.top) / 2)

        def left_edge(drawing):
            route.path(drawing, "met3", [(edge, rail), (edge, c["VSS"])], SUPPLY_RISER_WIDTH)
            drawing.add(tech.MET2, Box(edge - 0.5, self.vss_strap.bottom, self.vss_strap.left, self.vss_strap.top))
            for y in (rail, strap, c["VSS"]):
                route.via_stack(drawing, edge, y, "met2", "met3")
        self.draw_clear("VSS", left_edge)
        self.trunk("VSS", c["VSS"], edge)
        ms1 = sorted(name for name in placed if name.startswith("XMS1"))
        for name in ms1:
            self.drop("VSS", name, "G", c["VSS"])

        # Tie the PMOS rows to the VDD strap and the rail, and join the two up the right edge
        self.supply_ties("VDD", [name for name, _, _ in LOWER_PMOS], self.vdd_strap, "top")
        self.supply_ties("VDD", ["XMC1", "XM5", "XM16", "XM10"], self.vdd_strap, "bottom")
        self.jumper("VDD", "XM5", "S", "top")
        self.supply_ties("VDD", ms1, self.vdd_rail, "top")
        edge = tech.snap(self.width - EDGE / 2)
        strap = tech.snap((self.vdd_strap.bottom + self.vdd_strap.top) / 2)
        top = tech.snap((self.vdd_rail.bottom + self.vdd_rail.top) / 2)

        def right_edge(drawing):
            route.path(drawing, "met3", [(edge, strap), (edge, top)], SUPPLY_RISER_WIDTH)
            for y in (strap, top):
                route.via_stack(drawing, edge, y, "met2", "met3")
        self.draw_clear("VDD", right_edge)

        # Feed Rb from the VDD rail on met4, above every riser, and land it on the rail where no met3 runs
        _, x, y = self.pin_point("VDD", "XRES", "RB1")

        def feed(drawing):
            route.via_stack(drawing, x, y, "met1", "met4")
            route.path(drawing, "met4", [(x, y), (x, top)], MET4_WIDTH)
            route.via_stack(drawing, x, top, "met2", "met4")
        self.draw_clear("VDD", feed)

    def wire_compensation(self):
        # Run Rz's end down to the level of Cc's top plate buses on met4
        _, x, y = self.pin_point("CZ", "XRES", "RZ1")
        self.draw_clear("CZ", lambda drawing: route.via_stack(drawing, x, y, "met1", "met4"))
        buses = [self.pin_point("CZ", name, "C_TOP") for name in ("XCC1", "XCC2")]
        level = buses[0][2]
        route.path(self.drawing, "met4", [(x, y), (x, level)], MET4_WIDTH)

        # Run on along the buses to the far one
        route.path(self.drawing, "met4", [(x, level), (buses[-1][1], level)], MET4_WIDTH)

    def wire_signals(self):
        placed = self.placed
        a = self.tracks_a

        # Join the tail node straight up from the pair's source to M5's drain
        self.join("TAIL", ("XPAIR", "S"), ("XM5", "D"))

        # Drop the first stage's output to G6, the pair's and the mirror's outputs at one x
        x = self.drop("G6", "XPAIR", "D2", a["G6"])
        self.drop("G6", "XLOAD", "DOUT", a["G6"], x=x)

        # Drop the mirror's diode node from the pair's drain and the mirror's at one x, beside the pair's met2 output
        x = self.drop("LOAD", "XPAIR", "D1", a["LOAD"], x=placed["XPAIR"].pin("D2")[1].right)
        self.drop("LOAD", "XLOAD", "DIN", a["LOAD"], x=x)

        # Join G6 to the sink M9, the floating source, M6's gate and Rz, MB1's source near MB2's drain
        self.drop("G6", "XM9", "D", a["G6"])
        x = self.drop("G6", "XMB2", "D", a["G6"])
        self.drop("G6", "XMB1", "S", a["G6"], x=x)
        self.drop("G6", "XM6", "G", a["G6"])
        self.drop("G6", "XRES", "RZ2", a["G6"])

        # Join M7's gate to the floating source, MB1's drain on MB2's source riser, and to the feed M8 at its
        # drain's end nearest MB2
        self.drop("G7", "XM7", "G", a["G7"])
        x = self.drop("G7", "XMB2", "S", a["G7"], x=placed["XMB2"].pin("S")[1].left)
        self.drop("G7", "XMB1", "D", a["G7"], x=x)
        self.drop("G7", "XM8", "D", a["G7"], x=placed["XM8"].pin("D")[1].right)

        # Join the outputs of M6 and M7 at one x, and Cc's bottom plates, and run OUT to the right edge
        x = min(placed[name].pin("D")[1].right for name in ("XM6", "XM7"))
        x = self.drop("OUT", "XM7", "D", a["OUT"], x=x)
        self.drop("OUT", "XM6", "D", a["OUT"], x=x)
        for name in ("XCC2", "XCC1"):
            x = self.drop("OUT", name, "C_BOTTOM", a["OUT"], x=x)
        self.trunk("OUT", a["OUT"], self.width - TRACK_WIDTH / 2)

        # Run the inputs out to the left edge
        self.drop("INP", "XPAIR", "G2", a["INP"])
        self.drop("INN", "XPAIR", "G1", a["INN"])
        self.trunk("INP", a["INP"], TRACK_WIDTH / 2)
        self.trunk("INN", a["INN"], TRACK_WIDTH / 2)

    def wire_bias(self):
        placed = self.placed
        a, b, c = self.tracks_a, self.tracks_b, self.tracks_c

        # Join the feed replica's diode M16 to M8's gate and M18's drain
        self.drop("PF", "XM8", "G", a["PF"])
        self.drop("PF", "XM18", "D", a["PF"])
        self.diode("PF", "XM16", a["PF"])

        # Join M18's source to the sink M17 through channel A, since M18 may stand over Cc
        self.drop("PC", "XM18", "S", a["PC"])
        self.drop("PC", "XM17", "D", b["PC"])

        # Join the floating source's references VB1 and VB2 and the translinear loops' nodes N12 and N15
        self.drop("VB1", "XMB1", "G", a["VB1"])
        self.drop("VB1", "XM18", "G", a["VB1"])
        self.diode("VB1", "XM11", a["VB1"])
        self.drop("VB1", "XM10", "D", a["VB1"])
        self.drop("N12", "XM11", "S", a["N12"])
        self.diode("N12", "XM12", a["N12"])
        self.drop("VB2", "XMB2", "G", a["VB2"])
        self.diode("VB2", "XM14", a["VB2"])
        self.drop("VB2", "XM13", "D", b["VB2"])
        self.drop("N15", "XM14", "S", a["N15"])
        self.diode("N15", "XM15", a["N15"])

        # Join the bias core's NB, PB and RS
        self.drop("NB", "XM9", "G", a["NB"])
        self.drop("NB", "XMC2", "D", a["NB"])
        self.diode("NB", "XMC4", b["NB"])
        for name in ("XMC3", "XM13", "XMS2", "XM17"):
            self.drop("NB", name, "G", b["NB"])
        self.diode("PB", "XMC1", c["PB"])
        for name in ("XM5", "XM10", "XMC2"):
            self.drop("PB", name, "G", c["PB"])
        self.drop("PB", "XMC3", "D", b["PB"])
        self.drop("PB", "XMS3", "D", b["PB"])
        self.drop("RS", "XRES", "RB2", b["RS"])

        # Drop RS from the left end of MC2's source, where no Cc stands under it
        self.drop("RS", "XMC2", "S", b["RS"], x=placed["XMC2"].pin("S")[1].left)
        self.jumper("RS", "XMC2", "S", "bottom")

        # Chain the pull-up's pieces, and join SU to the sense and the injector
        ms1 = sorted(name for name in placed if name.startswith("XMS1"))
        for lower, upper in zip(ms1, ms1[1:]):
            self.chain(lower, upper)
        self.drop(START, ms1[-1], "D", c["SU"])
        self.drop(START, "XMS2", "D", b["SU"])
        self.drop(START, "XMS3", "G", b["SU"])

    def wire_links(self):
        """Join the tracks of one net in two channels, after every pin's riser stands."""
        a, b, c = self.tracks_a, self.tracks_b, self.tracks_c
        self.link("PC", b["PC"], a["PC"])
        self.link("NB", b["NB"], a["NB"])
        self.link("VB2", b["VB2"], a["VB2"])
        self.link("PB", b["PB"], c["PB"])
        self.link(START, b["SU"], c["SU"])

    def chain(self, lower, upper):
        """Join one piece's drain to the next piece's source on met2, through the gap between them."""
        net = self.placed[lower].net("D")
        _, x, y = self.pin_point(net, lower, "D")
        _, _, top = self.pin_point(net, upper, "S")
        gap = tech.snap((self.placed[lower].extent.right + self.placed[upper].extent.left) / 2 + CHAIN_SHIFT)
        end = tech.snap(self.placed[upper].pin("S")[1].left + 1.0)

        def draw(drawing):
            route.via_stack(drawing, x, y, "met1", "met2")
            route.path(drawing, "met2", [(x, y), (gap, y), (gap, top), (end, top)], TRACK_WIDTH)
            route.via_stack(drawing, end, top, "met1", "met2")
        self.draw_clear(net, draw)

    def draw_pins(self):
        """Label the ports on metal of the top cell at the block's edges, in the netlist's port order."""
        a = self.tracks_a
        half = TRACK_WIDTH / 2
        boxes = {"VDD": (self.vdd_rail, "met2"), "VSS": (self.vss_rail, "met2"),
                 "INP": (Box(0, a["INP"] - half, 1.0, a["INP"] + half), "met2"),
                 "INN": (Box(0, a["INN"] - half, 1.0, a["INN"] + half), "met2"),
                 "OUT": (Box(self.width - 1.0, a["OUT"] - half, self.width, a["OUT"] + half), "met2")}
        for port in self.opamp.ports:
            box, metal = boxes[port]
            route.pin(self.drawing, port, metal, box)

    def pins(self):
        """Return (net, place, layer, box) of every pin of every instance and of every port of the block."""
        found = []
        for name, placed in sorted(self.placed.items()):
            for port in placed.cell.ports:
                for layer, box in placed.pins(port):
                    found.append((placed.net(port), f"{name}.{port}", layer, box))
        for port, layer, box in self.drawing.pins:
            found.append((port, f"port {port}", layer, box))
        return found

    def gds(self):
        """Return the GDS bytes of the block."""
        return block_gds(self.opamp.name, list(self.placed.values()), self.drawing)

    def lef(self):
        """Return the block's LEF abstract: its outline, its pins, and all other metal as obstructions.

        The obstructions are the block's metal on li1 to met4, cells and wiring together, less the
        pin rectangles, cut into rectangles.
        """
        return block_lef(self.opamp.name, self.opamp.ports, Box(0, 0, self.width, self.height), self.drawing.pins,
                         self.gds(), {"VDD": "POWER", "VSS": "GROUND"})
