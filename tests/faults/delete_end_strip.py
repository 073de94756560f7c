# Deliberate test bug: delete an end strip

import argparse
import sys

import klayout.db as kdb

from gusla import tech

from flat_cell import layer_region, read_flat_cell, replace_layer, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: delete the outermost strip of a resistor "
                                                 "array at one end, with its resistor marker and contacts, from a "
                                                 "flat one-cell GDS in place.")
    parser.add_argument("gds", help="layout to damage")
    parser.add_argument("--end", choices=("left", "right"), default="left", help="end of the row (default left)")
    arguments = parser.parse_args(argv)

    # Read the one flat cell
    found = read_flat_cell(arguments.gds, "delete_end_strip")
    if found is None:
        return 2
    layout, cell = found
    poly, marker = layer_region(layout, cell, tech.POLY).merged(), layer_region(layout, cell, tech.POLY_RESISTOR)
    licon = layer_region(layout, cell, tech.LICON)

    # Find the end strip of the row, left to right
    strips = sorted(poly.interacting(marker).each(), key=lambda strip: strip.bbox().center().x)
    if len(strips) < 2:
        print(f"delete_end_strip: {arguments.gds}: {len(strips)} strips, expected a row", file=sys.stderr)
        return 2
    strip = kdb.Region(strips[0] if arguments.end == "left" else strips[-1])

    # Delete the strip's poly, marker and contacts
    # Keep the li1 over its heads, which also ties the next dummy to the ring.
    contacts = licon.interacting(strip)
    replace_layer(layout, cell, tech.POLY, poly - strip)
    replace_layer(layout, cell, tech.POLY_RESISTOR, marker - marker.interacting(strip))
    replace_layer(layout, cell, tech.LICON, licon - contacts)

    # Write the damaged layout in place
    write_layout(layout, arguments.gds)
    centre = strip.bbox().center()
    print(f"delete_end_strip: {cell.name}: deleted the {arguments.end} end strip at "
          f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) with {contacts.count()} contacts "
          f"in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
