# Guard ring of p+ or n+ tap

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import Box, Drawing, Primitive, number_text, require, require_number, require_on_grid

RING_TYPES = ("ptap", "ntap")
MIN_INNER = 1.0
MAX_INNER = 500.0

# Size the ring for one row of contacts with the tap enclosure on both sides
RING_WIDTH = tech.rule("licon.1") + 2 * tech.rule("licon.7")


def ring_drawing(kind, inner, port):
    """Draw a closed tap ring around an inner box, with its implant, contacts, li1 and met1.

    An ntap ring gets an n-well that covers the ring and its inside.  Both rings sit inside
    hvi.
    """
    drawing = Drawing()
    outer = inner.grown(RING_WIDTH)
    bars = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
            Box(outer.left, inner.top, outer.right, outer.top),
            Box(outer.left, inner.bottom, inner.left, inner.top),
            Box(inner.right, inner.bottom, outer.right, inner.top)]

    # Draw tap, li1 and the pinned met1 bars
    for bar in bars:
        drawing.add(tech.TAP, bar)
        drawing.add(tech.LI1, bar)
        drawing.pin(port, bar)

    # Place contacts along each bar, clear of the corner contacts
    licon, licon_space = tech.rule("licon.1"), tech.rule("licon.2")
    mcon, mcon_space = tech.rule("ct.1"), tech.rule("ct.2")
    inset = tech.rule("licon.7")
    for layer, size, space in ((tech.LICON, licon, licon_space), (tech.MCON, mcon, mcon_space)):
        for bar in bars[:2]:
            drawing.cuts(layer, bar.grown(-inset), size, space)
        corner_clear = RING_WIDTH - inset + space
        for bar in bars[2:]:
            column = Box(bar.left + inset, outer.bottom + corner_clear, bar.right - inset, outer.top - corner_clear)
            drawing.cuts(layer, column, size, space)

    # Cover the tap with its implant, well and thick-oxide marker
    implant = tech.rule("nsd.5a")
    implant_layer = tech.PSDM if kind == "ptap" else tech.NSDM
    for bar in bars:
        drawing.add(implant_layer, bar.grown(implant))
    if kind == "ntap":
        well = drawing.add(tech.NWELL, outer.grown(tech.rule("hvdifftap.19")))
        drawing.add(tech.HVI, well)
    else:
        drawing.add(tech.HVI, outer.grown(tech.rule("hvdifftap.22")))
    return drawing


@dataclass(frozen=True)
class GuardRing(Primitive):
    """Closed ring of ptap, or of ntap in its n-well, around an inner width and height in um."""

    type: str
    inner_width: float
    inner_height: float

    def __post_init__(self):
        if self.type not in RING_TYPES:
            raise ValueError(f"type = {self.type!r} is unknown: allowed {', '.join(RING_TYPES)}")
        allowed = f"{MIN_INNER} to {MAX_INNER} um on the {tech.GRID} um grid"
        for field in ("inner_width", "inner_height"):
            value = getattr(self, field)
            require_number(field, value, allowed)
            require(field, value, allowed, MIN_INNER, MAX_INNER)
            require_on_grid(field, value, allowed)

    @property
    def name(self):
        return f"{self.type}_ring_w{number_text(self.inner_width)}_h{number_text(self.inner_height)}"

    @property
    def ports(self):
        return ("B",)

    def devices(self):
        return []

    def drawing(self):
        inner = Box(0, 0, self.inner_width, self.inner_height)
        drawing = ring_drawing(self.type, inner, "B")
        corner = drawing.extent()
        return drawing.moved(-corner.left, -corner.bottom)
