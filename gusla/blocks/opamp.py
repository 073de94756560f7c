# Two-stage Miller op-amp block

import os
from pathlib import Path

from gusla import route, tech
from gusla.blocks.cgm_bias import CgmBias
from gusla.blocks.netlist import Block, Instance, SizesError, device, mos_cells, read_sizes, value
from gusla.blocks.placement import Placed, block_gds, block_lef, flatten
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

# Keep the diode node's stack on the pair clear of its met2 drain bus
LOAD_CLEARANCE = 0.6

# Move a gate's riser beside a drain's stack on one-finger devices, and the pull-up's chain past the gate risers
GATE_JOG = 1.0
CHAIN_SHIFT = 0.5

# Move MB2's gate riser further, clear of MB1's drain stack under it
MB2_GATE_JOG = 2.0

# Name the start-up node inside the bias generator
START = "XBIAS/SU"

# Order the first PMOS row, its gate pads turned towards MB2
LOWER_PMOS = (("XPAIR", 0, False), ("XM8", PFET_GAP, True), ("XMB2", PFET_GAP, False), ("XM7", PFET_GAP, True))

# Name the tracks of each channel, from the bottom up
CHANNEL_B = ("RS", "N12", "PC", "SU", "PB", "VB1", "VB2", "NB")
CHANNEL_A = ("INP", "INN", "LOAD", "G6", "NB", "VB1", "PF", "VB2", "G7", "OUT")
CHANNEL_C = ("PB", "VB1", "NB", "VB2", "N15", "PF", "SU", "VSS")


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


class OpampLayout:
    """The op-amp's layout: its primitives placed in bands and wired net by net.

    From the bottom up: the VSS rail, the resistor array with Cc beside it, channel B, the
    second and first NMOS rows about the VSS strap, channel A, the first and second PMOS rows
    about the VDD strap, channel C, the start-up pull-up's row and the VDD rail.  Each row
    turns its drains and gates to the channel beside it.  Wires between cells run on met2
    along the channels and straps and on met3 across the rows, Cc's top plate on met4.
    """

    def __init__(self, opamp):
        self.opamp = opamp
        self.instances = {instance.name: instance for instance in flatten(opamp)}
        self.placed = {}
        self.drawing = Drawing()
        self.trunks = {}
        self.floorplan()
        self.wire()

    def place(self, name, x, y, flip_x=False, flip_y=False):
        """Place an instance with the lower left corner of its extent at x, y."""
        placed = Placed(self.instances[name], x, y, flip_x, flip_y)
        self.placed[name] = placed
        return placed

    def row(self, entries, x, y, flip_y):
        """Place a row of (name, gap before, flip_x) from x, every cell's bottom at y."""
        placed = []
        for name, gap, flip_x in entries:
            x = round(x + gap, 3)
            placed.append(self.place(name, x, y, flip_x, flip_y))
            x = placed[-1].extent.right
        return placed

    def channel(self, names, bottom):
        """Return the y of each named track of a channel whose lowest track is a margin above bottom."""
        first = tech.snap_up(bottom + CHANNEL_MARGIN)
        return {name: round(first + index * TRACK_PITCH, 3) for index, name in enumerate(names)}

    def row_width(self, entries):
        """Return the width of a row of (name, gap before, flip_x)."""
        return round(sum(gap + Placed(self.instances[name], 0, 0).width for name, gap, _ in entries), 3)

    def floorplan(self):
        ms1 = [name for name in self.instances if name.startswith("XMS1")]
        self.lower_p_right = round(EDGE + self.row_width(LOWER_PMOS), 3)

        # Place the VSS rail and the resistor array
        resistor_bar = Placed(self.instances["XRES"], 0, 0).pin("B", "bottom")[1]
        resistors = self.place("XRES", EDGE, RAIL_WIDTH - resistor_bar.top, flip_x=True)
        self.vss_rail = Box(0, 0, resistors.extent.right, RAIL_WIDTH)

        # Place channel B and the second NMOS row, drains and gates down
        self.tracks_b = self.channel(CHANNEL_B, resistors.extent.top)
        bottom = tech.snap_up(max(self.tracks_b.values()) + CHANNEL_MARGIN)
        lower = self.row([("XM11", 0, False), ("XM12", NFET_GAP, False), ("XM17", NFET_GAP, False),
                          ("XM13", NFET_GAP, False), ("XMC3", NFET_GAP, False), ("XMC4", NFET_GAP, False),
                          ("XMS2", NFET_GAP, False), ("XMS3", NFET_GAP, False)], EDGE, bottom, True)

        # Place the VSS strap and the first NMOS row, drains and gates up
        vss_strap = tech.snap_up(max(placed.extent.top for placed in lower) + STRAP_WIDTH / 2)
        bottom = tech.snap_up(vss_strap + STRAP_WIDTH)

        # Stand the mirror's output under the pair's output, so that both drop to G6 at one x
        pair = Placed(self.instances["XPAIR"], EDGE, 0).pin("D2")[1]
        load = Placed(self.instances["XLOAD"], 0, 0).pin("DOUT")[1]
        start = tech.snap((pair.left + pair.right) / 2 - (load.left + load.right) / 2)
        upper_n = self.row([("XLOAD", 0, False), ("XM9", NFET_GAP, False)], start, bottom, False)

        # Stand M6 under M7, and MB1 under MB2 against the output gates' pads
        output = [("XM18", 0, False), ("XMB1", NFET_GAP, False), ("XM6", NFET_GAP, True)]
        upper_n += self.row(output, self.lower_p_right - self.row_width(output), bottom, False)

        # Stand Cc beside the resistor array and the NMOS rows, its top plates' buses down
        right = max(placed.extent.right for placed in lower + upper_n)
        first = self.place("XCC1", max(resistors.extent.right + RESISTOR_MIM_GAP, right + MOS_MIM_GAP), 0,
                           flip_y=True)
        self.place("XCC2", first.extent.right + MIM_GAP, 0, flip_y=True)
        self.vss_strap = Box(EDGE, vss_strap - STRAP_WIDTH / 2, first.extent.left - MOS_MIM_GAP,
                             vss_strap + STRAP_WIDTH / 2)

        # Place channel A and the first PMOS row, drains and gates down
        self.tracks_a = self.channel(CHANNEL_A, max(placed.extent.top for placed in upper_n))
        bottom = tech.snap_up(max(self.tracks_a.values()) + CHANNEL_MARGIN)
        lower_p = self.row(LOWER_PMOS, EDGE, bottom, True)

        # Place the VDD strap and the second PMOS row, drains and gates up, M5 over the pair's source
        top = max(placed.extent.top for placed in lower_p)
        vdd_strap = tech.snap_up(top + PFET_GAP / 2)
        bottom = tech.snap_up(top + PFET_GAP)
        upper_p = self.row([("XMC1", 0, False)], EDGE, bottom, False)
        upper_p += self.row([("XM5", PFET_GAP, False)], upper_p[-1].extent.right, bottom, True)
        upper_p += self.row([("XM10", PFET_GAP, False), ("XMC2", PFET_GAP, False), ("XM14", PFET_GAP, False),
                             ("XM15", PFET_GAP, False), ("XM16", PFET_GAP, False)],
                            upper_p[-1].extent.right, bottom, False)

        # Place channel C and the start-up pull-up's row, drains and gates down
        self.tracks_c = self.channel(CHANNEL_C, max(placed.extent.top for placed in upper_p))
        bottom = tech.snap_up(max(self.tracks_c.values()) + CHANNEL_MARGIN)
        top_row = self.row([(name, PFET_GAP if index else 0, False) for index, name in enumerate(ms1)],
                           EDGE, bottom, True)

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

    def trunk(self, net, y, x):
        """Mark a point that a net's met2 track at y must reach."""
        self.trunks.setdefault((net, y), []).append(x)

    def drop(self, net, name, port, track, side=None, x=None, y=None, jog=0.0):
        """Join a pin to a track: a via stack at the pin, a met3 riser to the track and a via there.

        jog moves the riser along met2 first, where a gate pad stands too close to a drain's stack.
        """
        metal, px, py = self.pin_point(net, name, port, side, x, y)
        if jog:
            route.via_stack(self.drawing, px, py, metal, "met2")
            route.path(self.drawing, "met2", [(px, py), (px + jog, py)], TRACK_WIDTH)
            px, metal = tech.snap(px + jog), "met2"
        if metal != "met3":
            route.via_stack(self.drawing, px, py, metal, "met3")
        self.riser(net, px, py, track, low_via=False)

    def riser(self, net, x, start, end, low_via=True):
        """Run met3 from one height to a track at another, with a via to met2 at the track."""
        if abs(start - end) > 1e-9:
            route.path(self.drawing, "met3", [(x, start), (x, end)], RISER_WIDTH)
        route.via_stack(self.drawing, x, end, "met2", "met3")
        self.trunk(net, end, x)
        if low_via:
            route.via_stack(self.drawing, x, start, "met2", "met3")
            self.trunk(net, start, x)

    def join(self, net, first, second, x):
        """Join two pins straight across on met3 at one x."""
        points = []
        for name, port in (first, second):
            metal, px, py = self.pin_point(net, name, port, x=x)
            route.via_stack(self.drawing, px, py, metal, "met3")
            points.append((px, py))
        route.path(self.drawing, "met3", points, RISER_WIDTH)

    def diode(self, net, name, track):
        """Join a transistor's gate to its drain on met2 and drop the drain to a track."""
        _, gate_x, gate_y = self.pin_point(net, name, "G")
        _, drain_x, drain_y = self.pin_point(net, name, "D")
        route.via_stack(self.drawing, gate_x, gate_y, "met1", "met2")
        route.path(self.drawing, "met2", [(gate_x, gate_y), (drain_x, gate_y), (drain_x, drain_y)], TRACK_WIDTH)
        self.drop(net, name, "D", track)

    def tie(self, net, name, port, target, side=None, x=None):
        """Tie a met1 pin to a met2 strap or a met1 bar beyond it by a met2 run, with a via at the pin."""
        metal, px, py = self.pin_point(net, name, port, side, x)
        route.via_stack(self.drawing, px, py, metal, "met2")
        end = tech.snap((target.bottom + target.top) / 2)
        route.path(self.drawing, "met2", [(px, py), (px, end)], TRACK_WIDTH)
        return px, end

    def jumper(self, net, name, port, side):
        """Join a cell's source to its ring bar on the same net by a met2 run with a via at each end."""
        px, end = self.tie(net, name, port, self.placed[name].pin("B", side)[1])
        route.via_stack(self.drawing, px, end, "met1", "met2")

    def supply_ties(self, net, names, strap, side):
        """Tie each cell's ring bar on a side, and its source where it is on the net, to a supply strap."""
        for name in names:
            placed = self.placed[name]
            bar = placed.pin("B", side)[1]
            self.tie(net, name, "B", strap, side, x=bar.left + 1.0)
            if placed.net("S") == net:
                _, box = placed.pin("S")
                self.tie(net, name, "S", strap, x=(box.left + box.right) / 2)

    def draw_trunks(self):
        """Draw each net's met2 track across the points it must reach."""
        for (net, y), xs in sorted(self.trunks.items()):
            if max(xs) - min(xs) > 1e-9:
                route.path(self.drawing, "met2", [(min(xs), y), (max(xs), y)], TRACK_WIDTH)

    def wire(self):
        self.wire_supplies()
        self.wire_signals()
        self.wire_bias()
        self.wire_compensation()
        self.draw_trunks()
        self.draw_pins()

    def wire_supplies(self):
        placed = self.placed
        c = self.tracks_c

        # Draw the rails and straps
        for box in (self.vss_rail, self.vss_strap, self.vdd_strap, self.vdd_rail):
            self.drawing.add(tech.MET2, box)

        # Tie the NMOS rows to the VSS strap, and the resistor array's ring to the VSS rail
        self.supply_ties("VSS", ["XLOAD", "XM9", "XM18", "XMB1", "XM6"], self.vss_strap, "bottom")
        self.supply_ties("VSS", ["XM11", "XM12", "XM17", "XM13", "XMC3", "XMC4", "XMS2", "XMS3"], self.vss_strap, "top")
        bar = placed["XRES"].pin("B", "bottom")[1]
        x = bar.left + 1.0
        while x < bar.right - 1.0:
            route.via_stack(self.drawing, tech.snap(x), tech.snap((bar.bottom + bar.top) / 2), "met1", "met2")
            x += 5.0

        # Join the VSS rail, strap and the start-up gates' track up the left edge
        edge = tech.snap(EDGE / 2)
        rail = tech.snap((self.vss_rail.bottom + self.vss_rail.top) / 2)
        strap = tech.snap((self.vss_strap.bottom + self.vss_strap.top) / 2)
        route.path(self.drawing, "met3", [(edge, rail), (edge, c["VSS"])], SUPPLY_RISER_WIDTH)
        self.drawing.add(tech.MET2, Box(edge - 0.5, self.vss_strap.bottom, self.vss_strap.left, self.vss_strap.top))
        for y in (rail, strap):
            route.via_stack(self.drawing, edge, y, "met2", "met3")
        route.via_stack(self.drawing, edge, c["VSS"], "met2", "met3")
        self.trunk("VSS", c["VSS"], edge)
        ms1 = sorted(name for name in placed if name.startswith("XMS1"))
        for name in ms1:
            self.drop("VSS", name, "G", c["VSS"], jog=GATE_JOG)

        # Tie the PMOS rows to the VDD strap and the rail, and join the two up the right edge
        self.supply_ties("VDD", ["XPAIR", "XM8", "XMB2", "XM7"], self.vdd_strap, "top")
        self.supply_ties("VDD", ["XMC1", "XM5", "XM10", "XM14", "XM15", "XM16"], self.vdd_strap, "bottom")
        self.jumper("VDD", "XM5", "S", "top")
        self.supply_ties("VDD", ms1, self.vdd_rail, "top")
        edge = tech.snap(self.width - EDGE / 2)
        strap = tech.snap((self.vdd_strap.bottom + self.vdd_strap.top) / 2)
        top = tech.snap((self.vdd_rail.bottom + self.vdd_rail.top) / 2)
        route.path(self.drawing, "met3", [(edge, strap), (edge, top)], SUPPLY_RISER_WIDTH)
        for y in (strap, top):
            route.via_stack(self.drawing, edge, y, "met2", "met3")

        # Feed Rb from the VDD rail on met4, above every riser, and land it on the rail where no met3 runs
        _, x, y = self.pin_point("VDD", "XRES", "RB1")
        route.via_stack(self.drawing, x, y, "met1", "met4")
        route.path(self.drawing, "met4", [(x, y), (x, top)], MET4_WIDTH)
        route.via_stack(self.drawing, x, top, "met2", "met4")

    def wire_signals(self):
        placed = self.placed
        a = self.tracks_a
        pair = placed["XPAIR"]

        # Join the tail node straight up from the pair's source to M5's drain
        self.join("TAIL", ("XPAIR", "S"), ("XM5", "D"), x=placed["XM5"].pin("D")[1].left + 3.0)

        # Run the inputs out to the left edge
        self.drop("INP", "XPAIR", "G2", a["INP"])
        self.drop("INN", "XPAIR", "G1", a["INN"])
        self.trunk("INP", a["INP"], TRACK_WIDTH / 2)
        self.trunk("INN", a["INN"], TRACK_WIDTH / 2)

        # Drop the mirror's diode node straight down from the pair's drain, clear of its met2 drain bus
        x = pair.pin("D2")[1].right + LOAD_CLEARANCE
        self.drop("LOAD", "XPAIR", "D1", a["LOAD"], x=x)
        self.drop("LOAD", "XLOAD", "DIN", a["LOAD"], x=x)

        # Join the first stage's output to M6's gate, the pair's and the mirror's outputs at one x
        _, x, _ = self.pin_point("G6", "XPAIR", "D2")
        self.drop("G6", "XPAIR", "D2", a["G6"])
        self.drop("G6", "XLOAD", "DOUT", a["G6"], x=x)
        self.drop("G6", "XM9", "D", a["G6"])
        self.drop("G6", "XMB2", "D", a["G6"])

        # Share MB2's via on the track, since a second riser beside it would stand too close
        _, x, _ = self.pin_point("G6", "XMB2", "D")
        self.drop("G6", "XMB1", "S", a["G6"], x=x)
        self.drop("G6", "XM6", "G", a["G6"])
        self.drop("G6", "XRES", "RZ2", a["G6"])

        # Join M7's gate to M8 and the floating source
        self.drop("G7", "XM8", "D", a["G7"])
        self.drop("G7", "XMB1", "D", a["G7"])
        self.drop("G7", "XMB2", "S", a["G7"], x=placed["XMB2"].pin("S")[1].left + 0.3)
        self.drop("G7", "XM7", "G", a["G7"])

        # Run the output out to the right edge
        x = min(placed[name].pin("D")[1].right for name in ("XM6", "XM7")) - 1.0
        for name in ("XM6", "XM7"):
            self.drop("OUT", name, "D", a["OUT"], x=x)
        for name in ("XCC1", "XCC2"):
            self.drop("OUT", name, "C_BOTTOM", a["OUT"])
        self.trunk("OUT", a["OUT"], self.width - TRACK_WIDTH / 2)

    def wire_bias(self):
        placed = self.placed
        a, b, c = self.tracks_a, self.tracks_b, self.tracks_c

        # Join the feed replica's diode M16 to M8's gate and M18's drain
        self.drop("PF", "XM8", "G", a["PF"])
        self.drop("PF", "XM18", "D", a["PF"], x=placed["XM18"].pin("D")[1].right - 0.3)
        self.diode("PF", "XM16", c["PF"])
        self.riser("PF", self.column("PF"), a["PF"], c["PF"])
        self.drop("PC", "XM18", "S", b["PC"], x=placed["XM18"].pin("S")[1].left + 0.3)
        self.drop("PC", "XM17", "D", b["PC"])

        # Join the floating source's references VB1 and VB2
        self.drop("VB1", "XMB1", "G", a["VB1"], jog=GATE_JOG)
        self.drop("VB1", "XM18", "G", a["VB1"], jog=GATE_JOG)
        self.diode("VB1", "XM11", b["VB1"])
        self.drop("VB1", "XM10", "D", c["VB1"])
        self.riser("VB1", self.column("VB1 low"), b["VB1"], a["VB1"])
        self.riser("VB1", self.column("VB1 high"), a["VB1"], c["VB1"])
        self.drop("N12", "XM11", "S", b["N12"], x=placed["XM11"].pin("S")[1].left + 0.3)
        self.diode("N12", "XM12", b["N12"])
        self.drop("VB2", "XMB2", "G", a["VB2"], jog=MB2_GATE_JOG)
        self.drop("VB2", "XM13", "D", b["VB2"])
        self.diode("VB2", "XM14", c["VB2"])
        self.riser("VB2", self.column("VB2 low"), b["VB2"], a["VB2"])
        self.riser("VB2", self.column("VB2 high"), a["VB2"], c["VB2"])
        self.drop("N15", "XM14", "S", c["N15"], x=placed["XM14"].pin("S")[1].left + 0.3)
        self.diode("N15", "XM15", c["N15"])

        # Join the bias core's NB, PB and RS
        self.drop("NB", "XM9", "G", a["NB"])
        self.drop("NB", "XM17", "G", b["NB"], jog=GATE_JOG)
        self.diode("NB", "XMC4", b["NB"])
        for name in ("XM13", "XMC3", "XMS2"):
            self.drop("NB", name, "G", b["NB"], jog=GATE_JOG)
        self.drop("NB", "XMC2", "D", c["NB"])
        self.riser("NB", self.column("NB low"), b["NB"], a["NB"])
        self.riser("NB", self.column("NB high"), a["NB"], c["NB"])
        self.drop("PB", "XMC3", "D", b["PB"])
        self.drop("PB", "XMS3", "D", b["PB"])
        self.diode("PB", "XMC1", c["PB"])
        self.drop("PB", "XM10", "G", c["PB"], jog=GATE_JOG)
        self.drop("PB", "XMC2", "G", c["PB"])
        self.drop("PB", "XM5", "G", c["PB"])
        self.riser("PB", self.column("PB"), b["PB"], c["PB"])
        self.drop("RS", "XRES", "RB2", b["RS"])
        self.drop("RS", "XMC2", "S", b["RS"], x=placed["XMC2"].pin("S")[1].left + 1.0)
        self.jumper("RS", "XMC2", "S", "bottom")

        # Chain the pull-up's pieces, and join SU to the sense and the injector
        ms1 = sorted(name for name in placed if name.startswith("XMS1"))
        for lower, upper in zip(ms1, ms1[1:]):
            self.chain(lower, upper)
        self.drop(START, ms1[-1], "D", c["SU"])
        self.drop(START, "XMS2", "D", b["SU"])
        self.drop(START, "XMS3", "G", b["SU"], jog=GATE_JOG)
        self.riser(START, self.column("SU"), b["SU"], c["SU"])

    def chain(self, lower, upper):
        """Join one piece's drain to the next piece's source on met2, through the gap between them."""
        net = self.placed[lower].net("D")
        _, x, y = self.pin_point(net, lower, "D")
        route.via_stack(self.drawing, x, y, "met1", "met2")
        _, _, top = self.pin_point(net, upper, "S")
        gap = tech.snap((self.placed[lower].extent.right + self.placed[upper].extent.left) / 2 + CHAIN_SHIFT)
        end = tech.snap(self.placed[upper].pin("S")[1].left + 1.0)
        route.path(self.drawing, "met2", [(x, y), (gap, y), (gap, top), (end, top)], TRACK_WIDTH)
        route.via_stack(self.drawing, end, top, "met1", "met2")

    def wire_compensation(self):
        # Run Rz's end down to the level of Cc's top plate buses on met4
        _, x, y = self.pin_point("CZ", "XRES", "RZ1")
        route.via_stack(self.drawing, x, y, "met1", "met4")
        buses = [self.pin_point("CZ", name, "C_TOP") for name in ("XCC1", "XCC2")]
        level = buses[0][2]
        route.path(self.drawing, "met4", [(x, y), (x, level)], MET4_WIDTH)

        # Run on along the buses to the far one
        route.path(self.drawing, "met4", [(x, level), (buses[-1][1], level)], MET4_WIDTH)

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

    def column(self, name):
        """Return the x of a riser between channels."""
        return tech.snap(RISER_COLUMNS[name](self))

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


# Run the risers between channels where no pin's stack stands in their way
RISER_COLUMNS = {
    "PF": lambda layout: layout.placed["XM16"].extent.left + 4.0,
    "VB1 low": lambda layout: layout.placed["XMC3"].extent.left + 12.0,
    "VB1 high": lambda layout: layout.placed["XM10"].extent.left + 1.0,
    "VB2 low": lambda layout: layout.placed["XM18"].extent.left - 1.0,
    "VB2 high": lambda layout: layout.placed["XM14"].extent.left - 1.0,
    "NB low": lambda layout: layout.placed["XMC3"].extent.left + 10.5,
    "NB high": lambda layout: layout.placed["XM9"].extent.right - 4.0,
    "PB": lambda layout: layout.placed["XMC4"].extent.left + 1.1,
    "SU": lambda layout: layout.placed["XMS3"].extent.right + 2.0,
}
