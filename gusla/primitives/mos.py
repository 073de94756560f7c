# Thick-oxide MOS finger device

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import (Box, Drawing, Primitive, number_text, require, require_number, require_on_grid,
                             require_whole)
from gusla.primitives.guardring import ring_drawing

MOS_TYPES = tuple(tech.MOS_DEVICES)
RING_KINDS = {"nfet": "ptap", "pfet": "ntap"}

# Set the gate strap clear of the diffusion by the thick-oxide field poly spacing
GATE_STRAP_GAP = tech.rule("hv.poly.2")

# End the gates beyond the diffusion, and size the poly strap for one row of contacts
POLY_END = max(tech.rule("poly.8"), tech.rule("hv.poly.6a"))
STRAP_HEIGHT = tech.rule("licon.1") + 2 * tech.rule("licon.8a")

# Size the diffusion columns, a contact with its gate spacing between gates and its enclosure at the ends
INNER_COLUMN = tech.rule("licon.1") + 2 * tech.rule("licon.11")
OUTER_COLUMN = tech.rule("licon.11") + tech.rule("licon.1") + tech.rule("licon.5c")
FIRST_COLUMN = tech.rule("licon.5c") + tech.rule("licon.1") / 2

# Size the met1 straps to their contacts, and the buses and gate pad for a via above
STRAP_WIDTH = tech.rule("ct.1") + 2 * tech.rule("m1.4")
BUS_WIDTH = 0.34
GATE_PAD_WIDTH = 0.41

# Space the ring from the diffusion by the tap rule and the hvntm rules
TAP_CLEARANCE = max(tech.rule("hvdifftap.15b"), tech.rule("hvntm.3") + tech.rule("hvntm.6a"))

# Keep every diffusion point within 14 um of the ring.  The latch-up rule allows 15 um from
# a tap contact, but Magic's check failed 28 um wide rows and passed 27.5 um ones in a
# trial drc run, so the limit keeps a margin.
LATCHUP_DISTANCE = 14.0


@dataclass(frozen=True)
class Mos(Primitive):
    """A g5v0d10v5 transistor of parallel fingers in its guard ring.

    Fingers share source and drain diffusion, the gates are joined on poly and li1, sources
    and drains are strapped on met1 to a bus below and above the row, and the gate comes out
    on a met1 pad at the right.  The nfet sits in a p+ ring, the pfet in an n-well with an
    n+ ring.  Sizes are in um.
    """

    type: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        check_size(self)
        finger_range = f"whole numbers 1 to {tech.MOS_MAX_FINGERS}"
        require_whole("fingers", self.fingers, finger_range)
        require("fingers", self.fingers, finger_range, 1, tech.MOS_MAX_FINGERS)

        # Refuse a device whose diffusion lies beyond the latch-up distance of the ring
        reach = min(self.diffusion_length, self.w) / 2 + TAP_CLEARANCE
        if reach > LATCHUP_DISTANCE:
            raise ValueError(f"w = {self.w} with l = {self.l} and fingers = {self.fingers} puts diffusion "
                             f"{reach:.2f} um from the ring: allowed at most {LATCHUP_DISTANCE} um")

    @property
    def name(self):
        return f"{self.type}_w{number_text(self.w)}_l{number_text(self.l)}_f{self.fingers}"

    @property
    def ports(self):
        return ("D", "G", "S", "B")

    @property
    def device(self):
        return tech.MOS_DEVICES[self.type]

    @property
    def total_width(self):
        return round(self.w * self.fingers, 3)

    def devices(self):
        parameters = (("w", f"{self.w:g}"), ("l", f"{self.l:g}"))
        lines = []
        for finger in range(self.fingers):
            # Alternate drain and source, as the fingers share diffusion
            nets = ("D", "G", "S", "B") if finger % 2 == 0 else ("S", "G", "D", "B")
            lines.append((f"XM{finger + 1}", nets, self.device, parameters))
        return lines

    def columns(self):
        """Return the source and drain columns as (x centre, net)."""
        return [(centre, "S" if index % 2 == 0 else "D")
                for index, centre in enumerate(column_centres(self.l, self.fingers))]

    @property
    def diffusion_length(self):
        """Length of the diffusion row across all fingers, in um."""
        return diffusion_length(self.l, self.fingers)

    def device_drawing(self):
        """Draw the transistor row without its ring, diffusion from x 0 and y 0."""
        drawing = Drawing()
        contact = tech.rule("licon.1")
        centres = self.columns()
        diff = drawing.add(tech.DIFF, Box(0, 0, self.diffusion_length, self.w))

        # Draw the gates and the poly strap above the row
        strap_bottom = self.w + GATE_STRAP_GAP
        strap_top = strap_bottom + STRAP_HEIGHT
        gates = [drawing.add(tech.POLY, Box(left, -POLY_END, left + self.l, strap_bottom))
                 for left in gate_lefts(self.l, self.fingers)]
        strap = drawing.add(tech.POLY, Box(gates[0].left, strap_bottom, gates[-1].right, strap_top))

        # Contact the poly strap under li1, with npc around the contacts
        row = Box(strap.left + tech.rule("licon.8"), strap_bottom + tech.rule("licon.8a"),
                  strap.right - tech.rule("licon.8"), strap_top - tech.rule("licon.8a"))
        poly_contacts = drawing.cuts(tech.LICON, row, contact, tech.rule("licon.2"))
        first, last = poly_contacts[0], poly_contacts[-1]
        drawing.add(tech.NPC, Box(first.left, first.bottom, last.right, last.top).grown(tech.rule("licon.15")))

        # Bring the gate out on li1 to a met1 pad right of the last column
        last_column = centres[-1][0]
        pad_left = last_column + STRAP_WIDTH / 2 + tech.rule("m1.2")
        pad = Box(pad_left, strap_bottom, pad_left + GATE_PAD_WIDTH, strap_top)
        drawing.add(tech.LI1, Box(strap.left, strap_bottom, pad.right, strap_top))
        drawing.cuts(tech.MCON, pad.grown(-tech.rule("m1.5")), tech.rule("ct.1"), tech.rule("ct.2"))
        drawing.pin("G", pad)

        # Contact every source and drain column on li1 and met1
        straps = contact_columns(drawing, centres, self.w)

        # Strap sources down to the bus below and drains up to the bus above
        source_top = min(bottom for _, _, bottom, _ in straps) - tech.rule("m1.2")
        source_bus = Box(centres[0][0] - STRAP_WIDTH / 2, source_top - BUS_WIDTH,
                         centres[-1][0] + STRAP_WIDTH / 2, source_top)
        drain_bottom = max(max(top for _, _, _, top in straps), strap_top) + tech.rule("m1.2")
        drains = [centre for centre, net in centres if net == "D"]
        drain_bus = Box(drains[0] - STRAP_WIDTH / 2, drain_bottom, drains[-1] + STRAP_WIDTH / 2,
                        drain_bottom + BUS_WIDTH)
        drawing.pin("S", source_bus)
        drawing.pin("D", drain_bus)
        for centre, net, bottom, top in straps:
            if net == "S":
                drawing.add(tech.MET1, Box(centre - STRAP_WIDTH / 2, source_bus.top,
                                           centre + STRAP_WIDTH / 2, top))
            else:
                drawing.add(tech.MET1, Box(centre - STRAP_WIDTH / 2, bottom,
                                           centre + STRAP_WIDTH / 2, drain_bus.bottom))

        cover_diffusion(drawing, diff, self.type)
        return drawing, diff

    def drawing(self):
        drawing, _ = self.device_drawing()
        drawing.merge(ring_drawing(RING_KINDS[self.type], ring_inner(drawing), "B"))
        corner = drawing.extent()
        return drawing.moved(-corner.left, -corner.bottom)


def check_size(primitive):
    """Check a transistor primitive's type, finger width and length."""
    if primitive.type not in MOS_TYPES:
        raise ValueError(f"type = {primitive.type!r} is unknown: allowed {', '.join(MOS_TYPES)}")
    width_range = f"{tech.MOS_MIN_W} to {tech.MOS_MAX_W} um on the {tech.GRID} um grid"
    require_number("w", primitive.w, width_range)
    require("w", primitive.w, width_range, tech.MOS_MIN_W, tech.MOS_MAX_W)
    require_on_grid("w", primitive.w, width_range)
    length_range = f"{tech.MOS_MIN_L} to {tech.MOS_MAX_L} um on the {tech.GRID} um grid"
    require_number("l", primitive.l, length_range)
    require("l", primitive.l, length_range, tech.MOS_MIN_L, tech.MOS_MAX_L)
    require_on_grid("l", primitive.l, length_range)


def column_centres(l, gates):
    """Return the x centres of the diffusion columns of a row of gates, diffusion from x 0."""
    return [round(FIRST_COLUMN + index * (l + INNER_COLUMN), 3) for index in range(gates + 1)]


def gate_lefts(l, gates):
    """Return the left edges of the gates of a row."""
    return [round(OUTER_COLUMN + index * (l + INNER_COLUMN), 3) for index in range(gates)]


def diffusion_length(l, gates):
    """Return the length of a row's diffusion in um."""
    return 2 * OUTER_COLUMN + gates * l + (gates - 1) * INNER_COLUMN


def contact_columns(drawing, columns, w):
    """Contact each (x centre, net) column on li1 and mcon, and return its met1 strap span.

    Each strap is (x centre, net, bottom, top) of the met1 that just covers the mcons.
    """
    contact = tech.rule("licon.1")
    column_bottom = tech.rule("licon.5c")
    column_top = w - tech.rule("licon.5c")
    straps = []
    for centre, net in columns:
        column = Box(centre - contact / 2, column_bottom, centre + contact / 2, column_top)
        drawing.cuts(tech.LICON, column, contact, tech.rule("licon.2"))
        li = drawing.add(tech.LI1, Box(column.left, column_bottom - tech.rule("li.5"),
                                       column.right, column_top + tech.rule("li.5")))
        mcons = drawing.cuts(tech.MCON, li, tech.rule("ct.1"), tech.rule("ct.2"))
        straps.append((centre, net, mcons[0].bottom - tech.rule("m1.5"), mcons[-1].top + tech.rule("m1.5")))
    return straps


def cover_diffusion(drawing, diff, kind):
    """Cover the diffusion with its implant, and an nfet's with hvntm."""
    implant = tech.PSDM if kind == "pfet" else tech.NSDM
    drawing.add(implant, diff.grown(tech.rule("nsd.5a")))
    if kind == "nfet":
        drawing.add(tech.HVNTM, diff.grown(tech.rule("hvntm.3")))


def ring_inner(drawing):
    """Return the ring's inner box, clear of every layer of a drawing by its spacing to tap or ring metal."""
    clearances = {tech.DIFF: TAP_CLEARANCE, tech.POLY: GATE_STRAP_GAP, tech.LI1: tech.rule("li.3"),
                  tech.MET1: tech.rule("m1.2"), tech.NPC: tech.rule("licon.15")}
    inner = None
    for layer, clearance in clearances.items():
        grown = drawing.extent([layer]).grown(clearance)
        inner = grown if inner is None else inner.union(grown)
    return Box(tech.snap_down(inner.left), tech.snap_down(inner.bottom),
               tech.snap_up(inner.right), tech.snap_up(inner.top))
