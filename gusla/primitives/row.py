# Matched transistor row

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import Box, Drawing, require, require_number, require_on_grid
from gusla.primitives.guardring import RING_WIDTH, ring_drawing
from gusla.primitives.mos import (GATE_PAD_WIDTH, LATCHUP_DISTANCE, MOS_TYPES, STRAP_WIDTH, TAP_CLEARANCE,
                                  BUS_WIDTH)

SOURCE = "S"
BODY = "B"
DUMMY = "dummy"
MAX_DUMMIES = 4
MAX_GATES = 64

# Keep a gate strap clear of the ends of the gates that turn the other way
POLY_END = max(tech.rule("poly.8"), tech.rule("hv.poly.6a"))
STRAP_GAP = max(tech.rule("hv.poly.2"), POLY_END + tech.rule("poly.2"))
STRAP_HEIGHT = tech.rule("licon.1") + 2 * tech.rule("licon.8a")

# Size a met1 landing for one via with the wider enclosure on every side
VIA = tech.rule("via.1a")
LANDING = VIA + 2 * tech.rule("via.5a")


def drain_columns(sequence, drains):
    """Return the net of every diffusion column of a row of fingers.

    Neighbouring fingers share a column, which alternates between the common source and a
    drain.  A drain column between two fingers must belong to one device, so the row starts
    on a source if its fingers pair up from the left, and on a drain otherwise.  Raises
    ValueError for a sequence that fits neither.
    """
    for start in (0, 1):
        columns = []
        fits = True
        for index in range(len(sequence) + 1):
            if (index + start) % 2 == 0:
                columns.append(SOURCE)
                continue
            owners = {sequence[finger] for finger in (index - 1, index) if 0 <= finger < len(sequence)}
            if len(owners) != 1:
                fits = False
                break
            columns.append(drains[owners.pop()])
        if fits:
            return columns
    raise ValueError(f"fingers {''.join(sequence)} can't share source and drain columns")


def interleave(first, second, first_count, second_count):
    """Spread two kinds of item evenly through one list, the larger count leading."""
    if second_count > first_count:
        first, second, first_count, second_count = second, first, second_count, first_count
    items = []
    placed = 0
    for index in range(first_count):
        items.append(first)
        while placed < second_count and (placed + 1) * first_count <= (index + 1) * second_count:
            items.append(second)
            placed += 1
    items.extend([second] * (second_count - placed))
    return items


def mirrored_sequence(first, second, first_count, second_count):
    """Return a palindrome of fingers holding each count twice, on shared columns.

    The left half holds first_count and second_count fingers and the right half is its
    mirror image, so both devices share one centroid.  An odd count sits at the middle or
    at the ends, where a finger may stand alone on its drain column, and every other finger
    pairs with a neighbour of its own device.
    """
    odd = [kind for kind, count in ((first, first_count), (second, second_count)) if count % 2]
    counts = {first: first_count, second: second_count}
    for kind in odd:
        counts[kind] -= 1
    pairs = interleave(first, second, counts[first] // 2, counts[second] // 2)

    # Put the other device's pair beside the middle finger
    if pairs and odd and pairs[-1] == odd[-1]:
        pairs.reverse()
    middle = [kind for pair in pairs for kind in (pair, pair)]
    if len(odd) == 2:
        half = [odd[0]] + middle + [odd[1]]
    else:
        half = middle + odd
    return tuple(half + half[::-1])


def check_mos_fields(primitive):
    """Check the type, finger size and dummies shared by every matched row."""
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
    dummy_range = f"whole numbers 1 to {MAX_DUMMIES}"
    require_whole("dummies", primitive.dummies, dummy_range)
    require("dummies", primitive.dummies, dummy_range, 1, MAX_DUMMIES)


def require_whole(field, value, allowed):
    """Reject a value that is not a whole number."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{field} = {value!r} is not a whole number: allowed {allowed}")


@dataclass(frozen=True)
class Gate:
    """One gate of the row: its device, its gate net and its x span in um."""
    device: str
    net: str
    left: float
    right: float


class Row:
    """The drawing of a matched row: fingers on one diffusion between dummies, in a ring.

    sequence holds a device name for every active finger, left to right.  drains maps
    each device to its drain net and gates to its gate net.  The gate nets in up are
    strapped above the row and the others below it.  Every column of the source net runs
    down to a met1 bus under the row.  The drain net in upper_drain runs up to a met1 bus
    at the top, and any other drain to a met2 bus below it.  Dummies share the end column's
    net on both sides and have their gates tied to the ring.
    """

    def __init__(self, kind, w, l, sequence, drains, gates, up, dummies, tie_up, upper_drain,
                 gate_to_drain=None):
        self.kind = kind
        self.w = w
        self.l = l
        self.sequence = tuple(sequence)
        self.drains = drains
        self.gate_nets = gates
        self.up = set(up)
        self.dummies = dummies
        self.tie_up = tie_up
        self.upper_drain = upper_drain
        self.gate_to_drain = gate_to_drain
        if len(self.sequence) + 2 * dummies > MAX_GATES:
            raise ValueError(f"{len(self.sequence)} fingers and {2 * dummies} dummies make "
                             f"{len(self.sequence) + 2 * dummies} gates: allowed at most {MAX_GATES}")
        active = drain_columns(self.sequence, drains)
        self.columns = [active[0]] * dummies + active + [active[-1]] * dummies

    @property
    def devices(self):
        """Return every gate's device, dummies included, left to right."""
        return [DUMMY] * self.dummies + list(self.sequence) + [DUMMY] * self.dummies

    def netlist(self, model):
        """Return the kit devices as (instance, nets, device, parameters) lines, left to right."""
        parameters = (("w", f"{self.w:g}"), ("l", f"{self.l:g}"))
        lines = []
        counts = {}
        for index, device in enumerate(self.devices):
            left, right = self.columns[index], self.columns[index + 1]
            if device == DUMMY:
                gate, prefix = BODY, "XD"
            else:
                gate, prefix = self.gate_nets[device], "XM"
            drain, source = (right, left) if left == SOURCE else (left, right)
            counts[prefix] = counts.get(prefix, 0) + 1
            lines.append((f"{prefix}{counts[prefix]}", (drain, gate, source, BODY), model, parameters))
        return lines

    def geometry(self):
        """Return the column centres and the gates' x spans, diffusion from x 0."""
        contact = tech.rule("licon.1")
        inner = contact + 2 * tech.rule("licon.11")
        outer = tech.rule("licon.11") + contact + tech.rule("licon.5c")
        first = tech.rule("licon.5c") + contact / 2
        pitch = self.l + inner
        centres = [round(first + index * pitch, 3) for index in range(len(self.columns))]
        gates = []
        for index, device in enumerate(self.devices):
            left = round(outer + index * pitch, 3)
            net = BODY if device == DUMMY else self.gate_nets[device]
            gates.append(Gate(device, net, left, round(left + self.l, 3)))
        length = 2 * outer + len(gates) * self.l + (len(gates) - 1) * inner
        return centres, gates, length

    def drawing(self):
        """Draw the row, its wiring and its ring, with the ring's lower left corner at the origin."""
        drawing = Drawing()
        contact = tech.rule("licon.1")
        centres, gates, length = self.geometry()
        diff = drawing.add(tech.DIFF, Box(0, 0, length, self.w))

        # Place the gate straps above and below the row
        top_strap = (self.w + STRAP_GAP, self.w + STRAP_GAP + STRAP_HEIGHT)
        bottom_strap = (-STRAP_GAP - STRAP_HEIGHT, -STRAP_GAP)
        left_dummies = gates[:self.dummies]
        right_dummies = gates[len(gates) - self.dummies:]
        groups = []
        for net in sorted(set(self.gate_nets.values())):
            members = [gate for gate in gates if gate.device != DUMMY and gate.net == net]
            groups.append((net, members, net in self.up))
        groups.append((BODY, left_dummies, self.tie_up[0]))
        groups.append((BODY, right_dummies, self.tie_up[1]))

        # Draw each gate from its strap across the row, ending short of the other strap
        bars = {}
        contacts_by_level = {True: [], False: []}
        for net, members, upward in groups:
            low, high = top_strap if upward else bottom_strap
            for gate in members:
                if upward:
                    drawing.add(tech.POLY, Box(gate.left, -POLY_END, gate.right, low))
                else:
                    drawing.add(tech.POLY, Box(gate.left, high, gate.right, self.w + POLY_END))
            strap = drawing.add(tech.POLY, Box(members[0].left, low, members[-1].right, high))
            row = Box(strap.left + tech.rule("licon.8"), low + tech.rule("licon.8a"),
                      strap.right - tech.rule("licon.8"), high - tech.rule("licon.8a"))
            contacts_by_level[upward] += drawing.cuts(tech.LICON, row, contact, tech.rule("licon.2"))
            bars.setdefault(net, []).append((strap, upward))

        # Cover each level's poly contacts with one npc, since gaps under npc.2 must be merged
        for placed in contacts_by_level.values():
            if placed:
                npc = Box(min(cut.left for cut in placed), min(cut.bottom for cut in placed),
                          max(cut.right for cut in placed), max(cut.top for cut in placed))
                drawing.add(tech.NPC, npc.grown(tech.rule("licon.15")))

        # Contact every column on li1 and met1
        column_bottom = tech.rule("licon.5c")
        column_top = self.w - tech.rule("licon.5c")
        straps = []
        for centre, net in zip(centres, self.columns):
            column = Box(centre - contact / 2, column_bottom, centre + contact / 2, column_top)
            drawing.cuts(tech.LICON, column, contact, tech.rule("licon.2"))
            li = drawing.add(tech.LI1, Box(column.left, column_bottom - tech.rule("li.5"),
                                           column.right, column_top + tech.rule("li.5")))
            mcons = drawing.cuts(tech.MCON, li, tech.rule("ct.1"), tech.rule("ct.2"))
            straps.append((centre, net, mcons[0].bottom - tech.rule("m1.5"), mcons[-1].top + tech.rule("m1.5")))

        # Bring each active gate net out on li1 to a met1 pad beyond the end columns
        pads = {}
        reach = LANDING / 2 + tech.rule("m1.2")
        for net, placed in bars.items():
            if net == BODY:
                continue
            (strap, upward), = placed
            if upward:
                pad_left = centres[-1] + reach
                pad = Box(pad_left, strap.bottom, pad_left + GATE_PAD_WIDTH, strap.top)
                drawing.add(tech.LI1, Box(strap.left, strap.bottom, pad.right, strap.top))
            else:
                pad_right = centres[0] - reach
                pad = Box(pad_right - GATE_PAD_WIDTH, strap.bottom, pad_right, strap.top)
                drawing.add(tech.LI1, Box(pad.left, strap.bottom, strap.right, strap.top))
            drawing.cuts(tech.MCON, pad.grown(-tech.rule("m1.5")), tech.rule("ct.1"), tech.rule("ct.2"))
            pads[net] = drawing.add(tech.MET1, pad)

        # Cover each dummy strap with li1 for its tie to the ring
        ties = []
        for strap, upward in bars[BODY]:
            ties.append((drawing.add(tech.LI1, strap), upward))

        # Run the source down to a met1 bus under the row
        lowest = min(min(bottom for _, _, bottom, _ in straps), bottom_strap[0]) - tech.rule("m1.2")
        sources = [centre for centre, net in zip(centres, self.columns) if net == SOURCE]
        source_bus = Box(sources[0] - STRAP_WIDTH / 2, lowest - BUS_WIDTH, sources[-1] + STRAP_WIDTH / 2, lowest)
        drawing.pin(SOURCE, source_bus)
        for centre, net, bottom, top in straps:
            if net == SOURCE:
                drawing.add(tech.MET1, Box(centre - STRAP_WIDTH / 2, source_bus.top, centre + STRAP_WIDTH / 2, top))

        # Run the lower drains up to met2 buses, each over its own via landings
        level = max(max(top for _, _, _, top in straps), top_strap[1]) + tech.rule("m1.2")
        lower = sorted({net for net in self.columns if net not in (SOURCE, self.upper_drain)})
        for net in lower:
            bus = Box(0, level, 0, level + BUS_WIDTH)
            xs = [centre for centre, column in zip(centres, self.columns) if column == net]
            bus = drawing.add(tech.MET2, Box(xs[0] - LANDING / 2, bus.bottom, xs[-1] + LANDING / 2, bus.top))
            drawing.pins.append((net, tech.MET2, bus))
            centre_y = (bus.bottom + bus.top) / 2
            for centre, column, bottom, _ in straps:
                if column != net:
                    continue
                landing = Box(centre - LANDING / 2, centre_y - LANDING / 2, centre + LANDING / 2,
                              centre_y + LANDING / 2)
                drawing.add(tech.MET1, Box(centre - STRAP_WIDTH / 2, bottom, centre + STRAP_WIDTH / 2, landing.top))
                drawing.add(tech.MET1, landing)
                drawing.add(tech.VIA1, Box(centre - VIA / 2, centre_y - VIA / 2, centre + VIA / 2, centre_y + VIA / 2))
            level = bus.top + tech.rule("m2.2")

        # Run the upper drain to a met1 bus at the top, joined to the gate pad where the gate is its own drain
        landing_top = level - tech.rule("m2.2") + (LANDING - BUS_WIDTH) / 2
        upper_bottom = max(level, landing_top + tech.rule("m1.2"))
        xs = [centre for centre, column in zip(centres, self.columns) if column == self.upper_drain]
        right = xs[-1] + STRAP_WIDTH / 2
        if self.gate_to_drain:
            right = pads[self.gate_to_drain].right
        upper_bus = Box(xs[0] - STRAP_WIDTH / 2, upper_bottom, right, upper_bottom + BUS_WIDTH)
        drawing.pin(self.upper_drain, upper_bus)
        for centre, column, bottom, _ in straps:
            if column == self.upper_drain:
                drawing.add(tech.MET1, Box(centre - STRAP_WIDTH / 2, bottom, centre + STRAP_WIDTH / 2, upper_bus.bottom))
        for net, pad in pads.items():
            if net == self.gate_to_drain:
                drawing.add(tech.MET1, Box(pad.left, pad.top, pad.right, upper_bus.bottom))
            else:
                drawing.pin(net, pad)

        # Cover the diffusion with its implant, and the nfet with hvntm
        implant = tech.PSDM if self.kind == "pfet" else tech.NSDM
        drawing.add(implant, diff.grown(tech.rule("nsd.5a")))
        if self.kind == "nfet":
            drawing.add(tech.HVNTM, diff.grown(tech.rule("hvntm.3")))

        # Clear the ring from every layer of the row by its spacing to tap or ring metal
        clearances = {tech.DIFF: TAP_CLEARANCE, tech.POLY: tech.rule("hv.poly.2"), tech.LI1: tech.rule("li.3"),
                      tech.MET1: tech.rule("m1.2"), tech.NPC: tech.rule("licon.15")}
        inner = None
        for layer, clearance in clearances.items():
            grown = drawing.extent([layer]).grown(clearance)
            inner = grown if inner is None else inner.union(grown)
        inner = Box(tech.snap_down(inner.left), tech.snap_down(inner.bottom),
                    tech.snap_up(inner.right), tech.snap_up(inner.top))
        self.reach = latchup_reach(diff, inner)

        # Tie the dummy straps to the ring on li1
        for bar, upward in ties:
            centre = (bar.left + bar.right) / 2
            half = max(contact / 2 + tech.rule("li.5"), tech.rule("li.3") / 2)
            if upward:
                drawing.add(tech.LI1, Box(centre - half, bar.top, centre + half, inner.top + RING_WIDTH / 2))
            else:
                drawing.add(tech.LI1, Box(centre - half, inner.bottom - RING_WIDTH / 2, centre + half, bar.bottom))

        kind = "ptap" if self.kind == "nfet" else "ntap"
        drawing.merge(ring_drawing(kind, inner, BODY))
        corner = drawing.extent()
        return drawing.moved(-corner.left, -corner.bottom)


def latchup_reach(diff, inner):
    """Return the greatest distance from a point of the diffusion to the ring's inner edge."""
    def axis(low, high, ring_low, ring_high):
        middle = min(max((ring_low + ring_high) / 2, low), high)
        return min(middle - ring_low, ring_high - middle)
    return min(axis(diff.left, diff.right, inner.left, inner.right),
               axis(diff.bottom, diff.top, inner.bottom, inner.top))


def check_reach(primitive, row):
    """Refuse a row whose diffusion lies beyond the latch-up distance of its ring."""
    row.drawing()
    if row.reach > LATCHUP_DISTANCE:
        raise ValueError(f"w = {primitive.w} with l = {primitive.l} puts diffusion {row.reach:.2f} um from "
                         f"the ring: allowed at most {LATCHUP_DISTANCE} um")
