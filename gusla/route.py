# Wiring helpers of blocks

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import Box


@dataclass(frozen=True)
class Metal:
    """One routing metal: its layer, its least width and spacing, and its least area, in um."""
    name: str
    layer: tuple
    width: float
    space: float
    area: float


@dataclass(frozen=True)
class Via:
    """One cut between two metals: its size and spacing, and each metal's enclosure of it, in um."""
    layer: tuple
    size: float
    space: float
    below: float
    above: float


# Name the routing metals with the periphery rules' widths, spacings and areas
METALS = {
    "met1": Metal("met1", tech.MET1, 0.14, tech.rule("m1.2"), 0.083),
    "met2": Metal("met2", tech.MET2, tech.rule("m2.1"), tech.rule("m2.2"), 0.0676),
    "met3": Metal("met3", tech.MET3, tech.rule("m3.1"), tech.rule("m3.2"), 0.24),
    "met4": Metal("met4", tech.MET4, tech.rule("m4.1"), tech.rule("m4.2"), 0.24),
}
ORDER = tuple(METALS)

# Enclose every cut by the larger of its two-sided enclosures on all four sides
VIAS = {
    ("met1", "met2"): Via(tech.VIA1, tech.rule("via.1a"), tech.rule("via.2"), tech.rule("via.5a"),
                          tech.rule("m2.5")),
    ("met2", "met3"): Via(tech.VIA2, tech.rule("via2.1a"), tech.rule("via2.2"), tech.rule("via2.5"),
                          tech.rule("via2.5")),
    ("met3", "met4"): Via(tech.VIA3, tech.rule("via3.1"), tech.rule("via3.2"), tech.rule("via3.5"),
                          tech.rule("via3.5")),
}


def metal(name):
    """Return a routing metal by its name, or raise ValueError naming it."""
    if name not in METALS:
        raise ValueError(f"metal {name!r} is unknown: allowed {', '.join(ORDER)}")
    return METALS[name]


def check_width(name, width):
    """Refuse a wire narrower than its metal's least width."""
    found = metal(name)
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise ValueError(f"{name} width {width!r} is not a number")
    if width < found.width - 1e-9:
        raise ValueError(f"{name} width {width:g} um is below the least width of {found.width:g} um")
    if abs(tech.snap(width / 2) - width / 2) > 1e-9:
        raise ValueError(f"{name} width {width:g} um puts its edges off the {tech.GRID} um grid about a "
                         "point on the grid: allowed an even number of grid steps")
    return found


def landing(name, below=None, above=None):
    """Return the side of a via stack's square pad on a metal, large enough for its area and the cuts it holds.

    below and above name the metals of the cuts under and over the pad, where the stack has them.
    """
    found = metal(name)
    sides = [found.width, found.area ** 0.5]
    if below is not None:
        via = VIAS[(below, name)]
        sides.append(via.size + 2 * via.above)
    if above is not None:
        via = VIAS[(name, above)]
        sides.append(via.size + 2 * via.below)
    return tech.snap_up(max(sides) / 2) * 2


def path(drawing, name, points, width):
    """Draw a wire on one metal through points joined by straight runs, and return its rectangles.

    Each run is horizontal or vertical and reaches half the width past its ends, so that the
    runs of a bend overlap in a square corner.
    """
    found = check_width(name, width)
    if len(points) < 2:
        raise ValueError(f"{name} path needs two points or more, got {len(points)}")
    half = width / 2
    placed = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError(f"{name} path runs from ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}), which is neither "
                             "horizontal nor vertical")
        box = Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        placed.append(drawing.add(found.layer, box))
    return placed


def via_stack(drawing, x, y, lower, upper):
    """Draw one cut between each two metals from lower to upper at a point, with a square pad on each metal.

    Returns the pads from lower to upper.
    """
    first, last = ORDER.index(metal(lower).name), ORDER.index(metal(upper).name)
    if first >= last:
        raise ValueError(f"via stack from {lower} to {upper}: the lower metal must lie below the upper one")
    if abs(tech.snap(x) - x) > 1e-9 or abs(tech.snap(y) - y) > 1e-9:
        raise ValueError(f"via stack at ({x:g}, {y:g}) is off the {tech.GRID} um grid")
    pads = []
    names = ORDER[first:last + 1]
    for index, name in enumerate(names):
        below = names[index - 1] if index > 0 else None
        above = names[index + 1] if index < len(names) - 1 else None
        half = landing(name, below, above) / 2
        pads.append(drawing.add(METALS[name].layer, Box(x - half, y - half, x + half, y + half)))
    for below, above in zip(ORDER[first:last], ORDER[first + 1:last + 1]):
        half = VIAS[(below, above)].size / 2
        drawing.add(VIAS[(below, above)].layer, Box(x - half, y - half, x + half, y + half))
    return pads


def pin(drawing, port, name, box):
    """Draw a metal rectangle and label it as a port of the cell."""
    found = metal(name)
    for side in (box.width, box.height):
        if side < found.width - 1e-9:
            raise ValueError(f"{name} pin {port} is {side:g} um wide, below the least width of {found.width:g} um")
    drawing.pin(port, box, found.layer)
