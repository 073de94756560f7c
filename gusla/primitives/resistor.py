# Poly resistor array

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import (Box, Drawing, Primitive, cut_positions, number_text, require, require_named_counts,
                             require_number, require_on_grid, require_whole)
from gusla.primitives.guardring import RING_WIDTH, ring_drawing

DEVICE = "sky130_fd_pr__res_high_po"
BODY = "B"
BOTTOM = "bottom"
TOP = "top"

# Limits of the kit's res_high_po and of the array
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MAX_L = 100.0
MAX_RESISTORS = 2
MAX_UNITS = 64
MAX_DUMMIES = 4

# Keep l above the kit's 0.5 um.  Magic takes 0.08 um at each end of the marker as contact
# head and checks the rest against the 0.35 um resistor width, so it refuses l of 0.5 um.
MIN_L = 0.51

# Space the strips as the kit's own arrays do, by the poly resistor spacing
STRIP_GAP = tech.rule("poly.9")

# Reach each head beyond the marker by one slotted contact and its poly enclosure
SLOT_WIDTH = tech.rule("licon.1b")
SLOT_LENGTH = tech.rule("licon.1c")
HEAD = SLOT_LENGTH + tech.rule("licon.8a")

# Reach the li1 and met1 of each head over the marker by the li1 enclosure of the contacts
HEAD_OVERLAP = tech.rule("li.5")

# Size the met1 track that carries a join past other heads
TRACK_WIDTH = 0.40


def other(end):
    """Return the other end of a strip."""
    return TOP if end == BOTTOM else BOTTOM


def tokens(name, units):
    """Split a resistor's units into a leading odd unit, where the count is odd, and pairs."""
    single = [(name,)] if units % 2 else []
    return single + [(name, name)] * (units // 2)


def spread(first, second):
    """Merge two lists of tokens, the shorter list spread evenly through the longer one.

    On equal lengths the first list is spread.
    """
    many, few = (first, second) if len(first) > len(second) else (second, first)
    if not few:
        return list(many)
    total = len(many) + len(few)
    slots = {((2 * index + 1) * total) // (2 * len(few)) for index in range(len(few))}
    many, few = iter(many), iter(few)
    return [next(few) if slot in slots else next(many) for slot in range(total)]


def strip_sequence(resistors):
    """Return the resistor name of every active strip, left to right.

    One resistor fills the row.  Two resistors lie in a palindrome, so they share one
    centroid, whose joins fit on one metal: every run of a resistor's strips except its
    first and last has an even length.  An odd count can only stand as one run at the
    centre, with the other resistor split evenly on both sides, and two odd counts have no
    such palindrome.  Two even counts are spread in pairs through each half, a leading odd
    unit first where half a count is odd, and the right half mirrors the left.
    """
    if len(resistors) == 1:
        (name, units), = resistors
        return (name,) * units
    (first, first_units), (second, second_units) = resistors
    odd = [name for name, units in resistors if units % 2]
    if len(odd) == 2:
        raise ValueError(f"resistors = {resistors!r} has two odd unit counts, {first_units} and {second_units}: "
                         "allowed at most one odd count, since the strips must mirror about the centre "
                         "and only one strip can stand there")
    if odd:
        centre, = odd
        side, side_units = (second, second_units) if centre == first else (first, first_units)
        units = dict(resistors)[centre]
        return (side,) * (side_units // 2) + (centre,) * units + (side,) * (side_units // 2)
    half = [name for token in spread(tokens(first, first_units // 2), tokens(second, second_units // 2))
            for name in token]
    return tuple(half + half[::-1])


@dataclass(frozen=True)
class Join:
    """A met1 join of two strips of one resistor at one end, with the net it carries."""
    net: str
    left: int
    right: int
    end: str

    @property
    def jump(self):
        return self.right - self.left > 1


def plan_chains(sequence, names):
    """Return the joins and the ports of every resistor along a row of active strips.

    Each resistor's strips are joined in series from left to right, alternating ends, and
    its units are numbered from its first port.  Joins of neighbouring strips are short
    bridges, and joins that jump over another resistor's strips run on a track beyond the
    heads.  The jumps of the first resistor lie at the bottom and those of the second at the
    top.  Returns (joins, ports) with ports as (port, strip, end).  Raises ValueError for a
    sequence whose jumps would cross.
    """
    joins = []
    ports = []
    for name, jump_end in zip(names, (BOTTOM, TOP)):
        strips = [index for index, owner in enumerate(sequence) if owner == name]
        jumps = [index for index in range(len(strips) - 1) if strips[index + 1] - strips[index] > 1]

        # Start the chain so that the first jump lands on its end
        first_join = jump_end if not jumps or jumps[0] % 2 == 0 else other(jump_end)
        start = other(first_join)
        ends = [start if index % 2 else first_join for index in range(len(strips) - 1)]
        for index in jumps:
            if ends[index] != jump_end:
                raise ValueError(f"strips {' '.join(sequence)} can't be joined on one metal: {name}'s jumps "
                                 "fall on both ends, since a run of its strips between others has an odd length")
        for index, end in enumerate(ends):
            joins.append(Join(f"{name}_{index + 1}", strips[index], strips[index + 1], end))
        last_end = other(start) if len(strips) % 2 else start
        ports += [(f"{name}1", strips[0], start), (f"{name}2", strips[-1], last_end)]
    return joins, ports


@dataclass(frozen=True)
class ResistorArray(Primitive):
    """Parallel res_high_po strips of one width and length, holding one or two resistors in series units.

    resistors is a tuple of (name, units) pairs.  The strips stand side by side on one
    pitch with a contact head at each end.  Two resistors are interleaved about one
    centroid.  The units of each resistor are joined in series on met1, and every inner
    net is labelled {NAME}_{k} on its met1.  Dummy strips at both ends are tied to the ptap
    ring, which is also the body B.  The ports are {NAME}1 and {NAME}2 of each resistor, on
    the met1 of its end heads, and B.  Sizes are in um; l is the length of the resistor
    marker, from contact to contact, which is the length Magic extracts.
    """

    w: float
    l: float
    resistors: tuple
    dummies: int = 1

    def __post_init__(self):
        widths = ", ".join(f"{width:g}" for width in WIDTHS)
        require_number("w", self.w, f"{widths} um")
        if not any(abs(self.w - width) < 1e-9 for width in WIDTHS):
            raise ValueError(f"w = {self.w!r} is a resistor width the kit does not have: allowed {widths} um")
        length_range = f"{MIN_L} to {MAX_L} um on the {tech.GRID} um grid"
        require_number("l", self.l, length_range)
        require("l", self.l, length_range, MIN_L, MAX_L)
        require_on_grid("l", self.l, length_range)
        self.check_resistors()
        dummy_range = f"whole numbers 1 to {MAX_DUMMIES}"
        require_whole("dummies", self.dummies, dummy_range)
        require("dummies", self.dummies, dummy_range, 1, MAX_DUMMIES)
        plan_chains(self.sequence, self.names)

    def check_resistors(self):
        """Check the (name, units) pairs, and store a TOML list of lists as tuples."""
        allowed = (f"1 or {MAX_RESISTORS} pairs (name, units), names of upper-case letters used once, "
                   f"units whole numbers from 1, at most {MAX_UNITS} in all")
        value = require_named_counts("resistors", self.resistors, allowed, MAX_RESISTORS, "resistor")
        object.__setattr__(self, "resistors", value)
        if self.total_units > MAX_UNITS:
            raise ValueError(f"resistors = {value!r} holds {self.total_units} units: allowed {allowed}")

    @property
    def names(self):
        return tuple(name for name, _ in self.resistors)

    @property
    def total_units(self):
        return sum(units for _, units in self.resistors)

    @property
    def name(self):
        parts = "_".join(f"{name.lower()}{units}" for name, units in self.resistors)
        return f"res_w{number_text(self.w)}_l{number_text(self.l)}_{parts}_d{self.dummies}"

    @property
    def ports(self):
        return tuple(f"{name}{end}" for name in self.names for end in (1, 2)) + (BODY,)

    @property
    def sequence(self):
        """The resistor name of every active strip, left to right."""
        return strip_sequence(self.resistors)

    def devices(self):
        parameters = (("w", f"{self.w:g}"), ("l", f"{self.l:g}"))
        lines = []
        for name, units in self.resistors:
            nets = [f"{name}1"] + [f"{name}_{index}" for index in range(1, units)] + [f"{name}2"]
            for index in range(units):
                lines.append((f"XR{name}_{index + 1}", (nets[index], nets[index + 1], BODY), DEVICE, parameters))
        for index in range(2 * self.dummies):
            lines.append((f"XD{index + 1}", (BODY, BODY, BODY), DEVICE, parameters))
        return lines

    @property
    def pitch(self):
        return round(self.w + STRIP_GAP, 3)

    def strip_left(self, index):
        """Return the left edge of an active strip, or of a dummy at a negative or later index."""
        return round((index + self.dummies) * self.pitch, 3)

    def head(self, index, end):
        """Return the li1 and met1 box over one head of a strip."""
        left = self.strip_left(index)
        if end == BOTTOM:
            return Box(left, -HEAD, left + self.w, HEAD_OVERLAP)
        return Box(left, self.l - HEAD_OVERLAP, left + self.w, self.l + HEAD)

    def strip_drawing(self, drawing, index):
        """Draw one strip with its marker, its slotted contacts and the li1 over its heads."""
        left = self.strip_left(index)
        right = left + self.w
        drawing.add(tech.POLY, Box(left, -HEAD, right, self.l + HEAD))
        drawing.add(tech.POLY_RESISTOR, Box(left, 0, right, self.l))
        inset = tech.rule("licon.8a")
        for bottom in (-SLOT_LENGTH, self.l):
            for x in cut_positions(left + inset, right - inset, SLOT_WIDTH, tech.rule("licon.2c")):
                drawing.add(tech.LICON, Box(x, bottom, x + SLOT_WIDTH, bottom + SLOT_LENGTH))
        for end in (BOTTOM, TOP):
            drawing.add(tech.LI1, self.head(index, end))

    def drawing(self):
        drawing = Drawing()
        count = len(self.sequence)
        for index in range(-self.dummies, count + self.dummies):
            self.strip_drawing(drawing, index)

        # Contact every active head on met1, pinning the chain ends
        joins, ports = plan_chains(self.sequence, self.names)
        pinned = {(strip, end): port for port, strip, end in ports}
        for index in range(count):
            for end in (BOTTOM, TOP):
                pad = self.head(index, end)
                drawing.cuts(tech.MCON, pad.grown(-tech.rule("m1.5")), tech.rule("ct.1"), tech.rule("ct.2"))
                if (index, end) in pinned:
                    drawing.pin(pinned[(index, end)], pad)
                else:
                    drawing.add(tech.MET1, pad)

        # Bridge neighbouring heads, and run jumps on a track beyond the heads with stubs to them
        for join in joins:
            first, last = self.head(join.left, join.end), self.head(join.right, join.end)
            if not join.jump:
                bridge = drawing.add(tech.MET1, Box(first.left, first.bottom, last.right, first.top))
                drawing.label(join.net, tech.MET1, bridge)
                continue
            if join.end == BOTTOM:
                top = first.bottom - tech.rule("m1.2")
                track = Box(first.left, top - TRACK_WIDTH, last.right, top)
                stubs = [Box(pad.left, track.bottom, pad.right, pad.bottom) for pad in (first, last)]
            else:
                bottom = first.top + tech.rule("m1.2")
                track = Box(first.left, bottom, last.right, bottom + TRACK_WIDTH)
                stubs = [Box(pad.left, pad.top, pad.right, track.top) for pad in (first, last)]
            drawing.add(tech.MET1, track)
            for stub in stubs:
                drawing.add(tech.MET1, stub)
            drawing.label(join.net, tech.MET1, track)

        # Cover the strips with the precision resistor marker and the poly cut
        poly = drawing.extent([tech.POLY])
        drawing.add(tech.RPM, poly.grown(tech.rule("rpm.3")))
        drawing.add(tech.NPC, poly.grown(tech.rule("rpm.5")))

        # Place the ring clear of the strips and the met1
        inner = poly.grown(tech.rule("poly.9")).union(drawing.extent([tech.MET1]).grown(tech.rule("m1.2")))
        inner = Box(tech.snap_down(inner.left), tech.snap_down(inner.bottom),
                    tech.snap_up(inner.right), tech.snap_up(inner.top))

        # Tie the dummy heads to the ring's sides on li1
        inner_left = self.strip_left(-1) + self.w
        outer_right = self.strip_left(count)
        for end in (BOTTOM, TOP):
            head = self.head(0, end)
            drawing.add(tech.LI1, Box(inner.left - RING_WIDTH / 2, head.bottom, inner_left, head.top))
            drawing.add(tech.LI1, Box(outer_right, head.bottom, inner.right + RING_WIDTH / 2, head.top))

        # Fill the ring with p+ implant, which merges with the ring's own
        drawing.add(tech.PSDM, inner)
        drawing.merge(ring_drawing("ptap", inner, BODY))
        corner = drawing.extent()
        return drawing.moved(-corner.left, -corner.bottom)
