# Deliberate test bug: delete an end dummy

import argparse
import sys

import klayout.db as kdb

from gusla import tech

from flat_cell import layer_region, read_part_or_flat_cell, replace_layer, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: delete the outermost gate of a matched row at "
                                                 "one end, with its poly strap, contacts and li1 tie where no other "
                                                 "dummy shares them, from a flat one-cell GDS or from one part's "
                                                 "cell inside the op-amp block, in place.")
    parser.add_argument("gds", help="layout to damage")
    parser.add_argument("--end", choices=("left", "right"), default="left", help="end of the row (default left)")
    parser.add_argument("--part", help="part of the op-amp block to damage, pair or mirror, keeping the hierarchy")
    arguments = parser.parse_args(argv)

    # Read the one flat cell, or the part's cell
    found = read_part_or_flat_cell(arguments.gds, "delete_end_dummy", arguments.part)
    if found is None:
        return 2
    layout, cell = found
    poly, diff = layer_region(layout, cell, tech.POLY).merged(), layer_region(layout, cell, tech.DIFF).merged()
    licon = layer_region(layout, cell, tech.LICON)
    li1, tap = layer_region(layout, cell, tech.LI1).merged(), layer_region(layout, cell, tech.TAP).merged()

    # Find the end gate of the row, left to right
    gates = sorted((poly & diff).each(), key=lambda gate: gate.bbox().center().x)
    if len(gates) < 2:
        print(f"delete_end_dummy: {arguments.gds}: {len(gates)} gates, expected a row", file=sys.stderr)
        return 2
    gate, neighbour = (gates[0], gates[1]) if arguments.end == "left" else (gates[-1], gates[-2])

    # Cut the gate's poly back to halfway to its neighbour
    # A strap of this gate alone goes with it, and a strap shared with the next dummy keeps its far part.
    piece = next(poly.interacting(kdb.Region(gate)).each()).bbox()
    if arguments.end == "left":
        band = kdb.Box(piece.left, piece.bottom, (gate.bbox().right + neighbour.bbox().left) // 2, piece.top)
    else:
        band = kdb.Box((neighbour.bbox().right + gate.bbox().left) // 2, piece.bottom, piece.right, piece.top)
    removed = poly.interacting(kdb.Region(gate)) & kdb.Region(band)
    replace_layer(layout, cell, tech.POLY, poly - removed)

    # Delete the contacts on the cut poly
    cut_contacts = licon.interacting(removed)
    kept_contacts = licon.not_interacting(removed)
    replace_layer(layout, cell, tech.LICON, kept_contacts)

    # Delete the li1 over the strap and its tie once they lose every contact, and keep the ring's li1
    ties = (li1 - tap).interacting(cut_contacts).not_interacting(kept_contacts)
    replace_layer(layout, cell, tech.LI1, li1 - ties)

    # Write the damaged layout in place
    write_layout(layout, arguments.gds)
    centre = gate.bbox().center()
    tie = "its li1 tie" if ties.count() else "no li1 tie (the next dummy shares it)"
    print(f"delete_end_dummy: {cell.name}: deleted the {arguments.end} end gate at "
          f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}), {cut_contacts.count()} poly contacts and "
          f"{tie} in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
