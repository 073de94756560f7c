# Deliberate test bug: cut a gap in the tap ring

import argparse
import sys

import klayout.db as kdb

from gusla import tech

from flat_cell import read_flat_cell, read_named_cell, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: cut a gap of one grid step (5 nm) across "
                                                 "one side of the tap ring of a flat one-cell GDS, or of a named "
                                                 "flat cell inside a hierarchy, in place.")
    parser.add_argument("gds", help="layout to damage")
    parser.add_argument("--side", choices=("left", "right", "bottom", "top"), default="left",
                        help="side of the ring to cut (default left)")
    parser.add_argument("--cell", help="flat cell to damage inside the hierarchy, in every placement of it")
    arguments = parser.parse_args(argv)

    # Read the one flat cell, or the named cell
    if arguments.cell is None:
        found = read_flat_cell(arguments.gds, "open_ring_gap")
    else:
        found = read_named_cell(arguments.gds, "open_ring_gap", arguments.cell)
    if found is None:
        return 2
    layout, cell = found
    shapes = cell.shapes(layout.layer(*tech.TAP))
    tap = kdb.Region(shapes).merged()

    # Find the largest closed ring and its hole
    rings = sorted((polygon for polygon in tap.each() if polygon.holes() > 0), key=lambda polygon: polygon.area())
    if not rings:
        print(f"open_ring_gap: {arguments.gds}: no closed tap ring", file=sys.stderr)
        return 2
    ring = rings[-1]
    outer = ring.bbox()
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()

    # Cut one grid step across the chosen side, at its middle on the grid
    step = round(tech.GRID / layout.dbu)
    across_x = (hole.bottom + hole.top) // 2 // step * step
    across_y = (hole.left + hole.right) // 2 // step * step
    gaps = {"left": kdb.Box(outer.left, across_x, hole.left, across_x + step),
            "right": kdb.Box(hole.right, across_x, outer.right, across_x + step),
            "bottom": kdb.Box(across_y, outer.bottom, across_y + step, hole.bottom),
            "top": kdb.Box(across_y, hole.top, across_y + step, outer.top)}
    gap = gaps[arguments.side]
    shapes.clear()
    shapes.insert(tap - kdb.Region(gap))

    # Write the damaged layout in place
    write_layout(layout, arguments.gds)
    print(f"open_ring_gap: {cell.name}: cut a {tech.GRID} um gap across the {arguments.side} side of the tap ring "
          f"at ({gap.center().x * layout.dbu:.3f}, {gap.center().y * layout.dbu:.3f}) in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
