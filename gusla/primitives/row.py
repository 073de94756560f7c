# Matched transistor row

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import Box, Drawing, require, require_whole
from gusla.primitives.guardring import RING_WIDTH, ring_drawing
from gusla.primitives.mos import (BUS_WIDTH, GATE_PAD_WIDTH, LATCHUP_DISTANCE, POLY_END, RING_KINDS, STRAP_HEIGHT,
                                  STRAP_WIDTH, check_size, column_centres, contact_columns, cover_diffusion,
                                  diffusion_length, gate_lefts, ring_inner)

SOURCE = "S"
BODY = "B"
DUMMY = "dummy"
MAX_DUMMIES = 4

# Keep a gate strap clear of the ends of the gates that turn the other way
STRAP_GAP = max(tech.rule("hv.poly.2"), POLY_END + tech.rule("poly.2"))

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


def check_row_fields(primitive):
    """Check the type, finger size and dummies shared by every matched row."""
    check_size(primitive)
    dummy_range = f"whole numbers 1 to {MAX_DUMMIES}"
    require_whole("dummies", primitive.dummies, dummy_range)
    require("dummies", primitive.dummies, dummy_range, 1, MAX_DUMMIES)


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

    def drawing(self):
        """Draw the row, its wiring and its ring, with the ring's lower left corner at the origin."""
        drawing = Drawing()
        contact = tech.rule("licon.1")
        count = len(self.devices)
        centres = column_centres(self.l, count)
        gates = [Gate(device, BODY if device == DUMMY else self.gate_nets[device], left, round(left + self.l, 3))
                 for device, left in zip(self.devices, gate_lefts(self.l, count))]
        diff = drawing.add(tech.DIFF, Box(0, 0, diffusion_length(self.l, count), self.w))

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
        straps = contact_columns(drawing, list(zip(centres, self.columns)), self.w)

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

        # Place the ring clear of the row
        cover_diffusion(drawing, diff, self.kind)
        inner = ring_inner(drawing)
        self.reach = latchup_reach(diff, inner)

        # Tie the dummy straps to the ring on li1
        for bar, upward in ties:
            centre = (bar.left + bar.right) / 2
            half = max(contact / 2 + tech.rule("li.5"), tech.rule("li.3") / 2)
            if upward:
                drawing.add(tech.LI1, Box(centre - half, bar.top, centre + half, inner.top + RING_WIDTH / 2))
            else:
                drawing.add(tech.LI1, Box(centre - half, inner.bottom - RING_WIDTH / 2, centre + half, bar.bottom))

        drawing.merge(ring_drawing(RING_KINDS[self.kind], inner, BODY))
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
