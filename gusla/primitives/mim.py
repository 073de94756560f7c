# MIM capacitor array

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import (Box, Drawing, Primitive, number_text, require, require_named_counts, require_number,
                             require_on_grid, require_whole)

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Take the unit size limits of the kit's capacitor generator
MIN_UNIT = 2.0
MAX_UNIT = 30.0
MAX_SIDE = 8
MAX_CAPACITORS = 2
DEFAULT_NAME = "C"

# Keep each column's met3 strip a separate bottom plate.  The strip's margin and the gap add up
# to the 1.34 um that Magic asks between a capm and met3 that does not hold it.
MARGIN = tech.rule("capm.3")
STRIP_GAP = tech.rule("capm.2b")

# Space the units of a column as the columns are spaced, so that the array has one gap both
# ways, and a dummy at a column's end can stand on a strip of its own
CAP_GAP = 2 * MARGIN + STRIP_GAP

# Inset the met4 plate by the via3 enclosures of capm and met4
VIA3 = tech.rule("via3.1")
VIA3_SPACE = tech.rule("via3.2")
PLATE_INSET = tech.rule("capm.4") - tech.rule("m4.3")

# Reach past a capm far enough for a via3 row on the met3 beside it
TIE_REACH = tech.snap_up(tech.rule("capm.5") + VIA3 + tech.rule("via3.5"))

# Keep the met4 necks narrow, since each one lies over its column's bottom plate
NECK = 0.5

# Keep the buses clear of the strips, so that they add little top-to-bottom capacitance
BUS_WIDTH = 1.0
BUS_GAP = 1.0

UP, DOWN = 1, -1
TOP, BOTTOM = "TOP", "BOTTOM"


@dataclass(frozen=True)
class Unit:
    """One capm unit at a row and column, counted from the lower left active unit.

    An active unit belongs to its capacitor.  A dummy's top and bottom plate are both tied
    to one plate of a capacitor, named by tied.
    """
    row: int
    column: int
    capacitor: str
    tied: str = None

    @property
    def dummy(self):
        return self.tied is not None

    @property
    def net(self):
        """The net of a dummy."""
        return f"{self.capacitor}_{self.tied}"


@dataclass(frozen=True)
class MimArray(Primitive):
    """An array of equal sky130_fd_pr__cap_mim_m3_1 units shared out to one or two capacitors.

    The active units stand in rows and columns on one pitch, and each capacitor holds whole
    columns.  Two capacitors take the columns in a mirror-symmetric order, so that both have
    their centroid at the array's centre, and sit in a ring of dummy units.

    Each column's units share one met3 strip, their bottom plate, and their met4 top plates
    are joined along the column by narrow necks.  The first capacitor's top plate leaves on a
    met4 bus at the top edge and its bottom plate on a met3 bus at the bottom edge, and the
    second capacitor's the other way round.  In the ring, the dummy at a column's top-plate
    end stands on a met3 island of its own and carries the column's top plate through to the
    bus; the dummy at the other end stands on the strip.  The side columns of dummies are tied
    to the bottom plate of the capacitor that does not hold the outer columns, or of the only
    one.  Sizes are in um.
    """

    w: float
    l: float
    rows: int
    columns: int
    capacitors: tuple = None
    ring: bool = False

    def __post_init__(self):
        unit_range = f"{MIN_UNIT} to {MAX_UNIT} um on the {tech.GRID} um grid"
        for field in ("w", "l"):
            value = getattr(self, field)
            require_number(field, value, unit_range)
            if value < MIN_UNIT - 1e-9:
                raise ValueError(f"{field} = {value!r} makes a unit below the kit's minimum capacitor size: "
                                 f"allowed {unit_range}")
            require(field, value, unit_range, MIN_UNIT, MAX_UNIT)
            require_on_grid(field, value, unit_range)
        side_range = f"whole numbers 1 to {MAX_SIDE}"
        for field in ("rows", "columns"):
            value = getattr(self, field)
            require_whole(field, value, side_range)
            require(field, value, side_range, 1, MAX_SIDE)
        if not isinstance(self.ring, bool):
            raise ValueError(f"ring = {self.ring!r} is not true or false: allowed true or false")
        object.__setattr__(self, "capacitors", self.checked_capacitors())

        # Refuse a matched pair without its ring of dummies
        if len(self.capacitors) == 2 and not self.ring:
            raise ValueError(f"ring = {self.ring!r} leaves the matched capacitors {' and '.join(self.names)} "
                             "without dummies: allowed true for two capacitors")

    def checked_capacitors(self):
        """Return the capacitors as a tuple of (name, units) pairs, or raise ValueError."""
        total = self.rows * self.columns
        allowed = (f"one or two (name, units) pairs with names of upper-case letters and units in whole "
                   f"columns of {self.rows}, adding up to {total}")
        given = self.capacitors
        if given is None:
            return ((DEFAULT_NAME, total),)
        pairs = require_named_counts("capacitors", given, allowed, MAX_CAPACITORS, "capacitor")

        # Check the split into columns
        held = sum(units for _, units in pairs)
        if held != total:
            raise ValueError(f"capacitors = {given!r} holds {held} units, not {total}: allowed {allowed}")
        for name, units in pairs:
            if units % self.rows:
                raise ValueError(f"capacitors = {given!r} gives {name} {units} units, which are not whole "
                                 f"columns: allowed {allowed}")
        if len(pairs) == 2 and all(units // self.rows % 2 for _, units in pairs):
            raise ValueError(f"capacitors = {given!r} gives both capacitors an odd number of columns, which "
                             "have no mirror-symmetric order: allowed an even number of columns for one of them")
        return tuple(pairs)

    @property
    def names(self):
        return tuple(name for name, _ in self.capacitors)

    @property
    def name(self):
        parts = [f"mim_w{number_text(self.w)}_l{number_text(self.l)}_{self.rows}x{self.columns}"]
        parts += [f"{name.lower()}{units}" for name, units in self.capacitors]
        if self.ring:
            parts.append("ring")
        return "_".join(parts)

    @property
    def ports(self):
        return tuple(f"{name}_{plate}" for name in self.names for plate in (TOP, BOTTOM))

    @property
    def sequence(self):
        """The capacitor of each active column, left to right: a palindrome for two capacitors.

        Each half holds half of each capacitor's columns.  The capacitor with fewer of them,
        or the second of two equal ones, is spread evenly through the half, off the array's
        edge, and an odd column stands in the middle.  Two capacitors of one column a half
        run ABBA.
        """
        if len(self.capacitors) == 1:
            return (self.names[0],) * self.columns
        halves = sorted(((name, units // self.rows // 2) for name, units in self.capacitors),
                        key=lambda pair: pair[1], reverse=True)
        (more, _), (fewer, spread_count) = halves
        length = sum(count for _, count in halves)
        spread = {int((index + 0.5) * length / spread_count) for index in range(spread_count)}
        half = [fewer if place in spread else more for place in range(length)]
        middle = [name for name, units in self.capacitors if units // self.rows % 2]
        return tuple(half + middle + half[::-1])

    @property
    def dummy_capacitor(self):
        """The capacitor whose bottom plate carries the side columns of dummies.

        It is the one that does not hold the outer columns, so that the top-plate dummies
        at the ends of the outer columns stand beside the other capacitor's nets only.
        """
        inner = [name for name in self.names if name != self.sequence[0]]
        return inner[0] if inner else self.names[0]

    def top_side(self, capacitor):
        """Return the edge, UP or DOWN, where a capacitor's top plate leaves; its bottom plate leaves at the other."""
        return UP if capacitor == self.names[0] else DOWN

    def unit(self, row, column):
        """Return the unit at a row and column, counted from the lower left active unit."""
        if not 0 <= column < self.columns:
            return Unit(row, column, self.dummy_capacitor, BOTTOM)
        capacitor = self.sequence[column]
        if 0 <= row < self.rows:
            return Unit(row, column, capacitor)
        end = UP if row >= self.rows else DOWN
        return Unit(row, column, capacitor, TOP if end == self.top_side(capacitor) else BOTTOM)

    def span(self):
        """Return the rows and columns of the units, dummies included."""
        ring = 1 if self.ring else 0
        return range(-ring, self.rows + ring), range(-ring, self.columns + ring)

    def units(self):
        """Return every unit, dummies included, by rows from the bottom and columns from the left."""
        rows, columns = self.span()
        return [self.unit(row, column) for row in rows for column in columns]

    def devices(self):
        parameters = (("w", f"{self.w:g}"), ("l", f"{self.l:g}"))
        lines = []
        counts = {}
        dummies = 0
        for unit in sorted(self.units(), key=lambda unit: (unit.column, unit.row)):
            if unit.dummy:
                dummies += 1
                lines.append((f"XD{dummies}", (unit.net, unit.net), DEVICE, parameters))
                continue
            name = unit.capacitor
            counts[name] = counts.get(name, 0) + 1
            lines.append((f"XC{name}_{counts[name]}", (f"{name}_{TOP}", f"{name}_{BOTTOM}"), DEVICE, parameters))
        return lines

    def capm_box(self, row, column):
        """Return the capm of one unit."""
        left = column * (self.w + CAP_GAP)
        bottom = row * (self.l + CAP_GAP)
        return Box(left, bottom, left + self.w, bottom + self.l)

    def buses(self):
        """Return each port's bus as a box whose left and right are still open, keyed by net.

        At each edge the met3 bus comes first, beyond the strips, and the met4 bus beyond it,
        so that the top plate's necks cross the other capacitor's bottom bus on another layer.
        """
        rows, _ = self.span()
        ends = {UP: self.capm_box(rows[-1], 0).top, DOWN: self.capm_box(rows[0], 0).bottom}
        buses = {}
        for side, end in ends.items():
            level = end + side * (CAP_GAP + BUS_GAP)
            for plate in (BOTTOM, TOP):
                for name in self.names:
                    leaves = self.top_side(name) if plate == TOP else -self.top_side(name)
                    if leaves != side:
                        continue
                    far = level + side * BUS_WIDTH
                    buses[f"{name}_{plate}"] = Box(0, min(level, far), 0, max(level, far))
                    level = far + side * BUS_GAP
        return buses

    def drawing(self):
        drawing = Drawing()
        buses = self.buses()
        reached = {net: [] for net in buses}
        rows, columns = self.span()
        for column in columns:
            place = self.capm_box(0, column)
            centre = (place.left + place.right) / 2
            units = [self.unit(row, column) for row in rows]

            # End the strip one gap past an outer active unit, as if another unit followed, so
            # that the outer units see as much bottom plate as the inner ones.  In the ring a
            # top-plate dummy's island stands there instead, and a tied dummy needs room for its
            # via3 row.
            held = [unit for unit in units if unit.tied != TOP]
            reach = [TIE_REACH if unit.dummy else MARGIN if self.ring else CAP_GAP for unit in (held[0], held[-1])]

            # Run the strip under its units and on to its bottom bus
            net = f"{held[0].capacitor}_{BOTTOM}"
            bus = buses[net]
            first = self.capm_box(held[0].row, column)
            last = self.capm_box(held[-1].row, column)
            strip = Box(place.left - MARGIN, min(first.bottom - reach[0], bus.bottom),
                        place.right + MARGIN, max(last.top + reach[1], bus.top))
            reached[net].append(drawing.add(tech.MET3, strip))

            # Draw the units, each with a met4 plate unless it is tied down to the strip.  A dummy
            # ties outward at the array's ends, and in a side column up into the gap above it.
            plates = {}
            for unit in units:
                box = drawing.add(tech.CAPM, self.capm_box(unit.row, unit.column))
                outward = DOWN if unit.row < 0 else UP
                if unit.tied == BOTTOM:
                    tie_to_strip(drawing, box, outward)
                    continue
                drawing.cuts(tech.VIA3, box.grown(-tech.rule("capm.4")), VIA3, VIA3_SPACE)
                plates[unit.row] = drawing.add(tech.MET4, box.grown(-PLATE_INSET))
                if unit.tied == TOP:
                    tie_to_island(drawing, box, outward)
            if not plates:
                continue

            # Join the top plates along the column
            plated = sorted(plates)
            for lower, upper in zip(plated, plated[1:]):
                drawing.add(tech.MET4, Box(centre - NECK / 2, plates[lower].top, centre + NECK / 2,
                                           plates[upper].bottom))

            # Run the outermost plate on to its top bus
            capacitor = self.sequence[column]
            net = f"{capacitor}_{TOP}"
            bus = buses[net]
            if self.top_side(capacitor) == UP:
                neck = Box(centre - NECK / 2, plates[plated[-1]].top, centre + NECK / 2, bus.top)
            else:
                neck = Box(centre - NECK / 2, bus.bottom, centre + NECK / 2, plates[plated[0]].bottom)
            reached[net].append(drawing.add(tech.MET4, neck))

        # Draw each bus across what reaches it, as its port
        for net, bus in buses.items():
            left = min(box.left for box in reached[net])
            right = max(box.right for box in reached[net])
            layer = tech.MET4 if net.endswith(TOP) else tech.MET3
            drawing.pin(net, Box(left, bus.bottom, right, bus.top), layer)

        corner = drawing.extent()
        return drawing.moved(-corner.left, -corner.bottom)


def via_row(drawing, capm, start, stop):
    """Place a row of via3 across a capm's width, between two levels."""
    inset = tech.rule("capm.4")
    row = Box(capm.left + inset, min(start, stop), capm.right - inset, max(start, stop))
    drawing.cuts(tech.VIA3, row, VIA3, VIA3_SPACE)


def tie_to_strip(drawing, capm, side):
    """Tie a dummy's capm to the strip under it: a via3 row inside its edge on one side, one on
    the met3 beyond, and a met4 bar over both.

    The dummy gets no met4 plate, which would couple its bottom-plate net to the top plates
    beside it.
    """
    edge = capm.top if side == UP else capm.bottom
    inner, outer = tech.rule("capm.4"), tech.rule("capm.5")
    via_row(drawing, capm, edge - side * inner, edge - side * (inner + VIA3))
    via_row(drawing, capm, edge + side * outer, edge + side * (outer + VIA3))
    reach = inner + VIA3 + tech.rule("m4.3")
    drawing.add(tech.MET4, Box(capm.left + PLATE_INSET, edge - reach, capm.right - PLATE_INSET, edge + reach))


def tie_to_island(drawing, capm, side):
    """Stand a top-plate dummy on a met3 island of its own, tied to its plate by a via3 row beyond one edge."""
    edge = capm.top if side == UP else capm.bottom
    far = edge + side * TIE_REACH
    drawing.add(tech.MET3, Box(capm.left - MARGIN, min(capm.bottom - MARGIN, far),
                               capm.right + MARGIN, max(capm.top + MARGIN, far)))
    start = edge + side * tech.rule("capm.5")
    via_row(drawing, capm, start, start + side * VIA3)
    plate_edge = edge - side * PLATE_INSET
    cover = start + side * (VIA3 + tech.rule("m4.3"))
    drawing.add(tech.MET4, Box(capm.left + PLATE_INSET, min(plate_edge, cover),
                               capm.right - PLATE_INSET, max(plate_edge, cover)))
