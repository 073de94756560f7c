# Deliberate test bug: delete the guard ring

import argparse
import sys

import klayout.db as kdb

from gusla import tech

from flat_cell import layer_region, read_flat_cell, replace_layer, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: delete the tap ring of a flat one-cell GDS, "
                                                 "with its contacts and implant, in place, so that no closed ring "
                                                 "remains.")
    parser.add_argument("gds", help="layout to damage")
    arguments = parser.parse_args(argv)

    # Read the one flat cell
    found = read_flat_cell(arguments.gds, "delete_guard_ring")
    if found is None:
        return 2
    layout, cell = found
    tap = layer_region(layout, cell, tech.TAP)
    if tap.is_empty():
        print(f"delete_guard_ring: {arguments.gds}: no tap to delete", file=sys.stderr)
        return 2

    # Delete the tap and the contacts on it
    diff = layer_region(layout, cell, tech.DIFF)
    licon = layer_region(layout, cell, tech.LICON)
    replace_layer(layout, cell, tech.LICON, licon.not_interacting(tap))
    replace_layer(layout, cell, tech.TAP, kdb.Region())
    contacts = licon.interacting(tap).count()

    # Delete the implant over the tap, and keep the diffusion's
    implants = 0
    for implant in (tech.NSDM, tech.PSDM):
        region = layer_region(layout, cell, implant).merged()
        ring = region.interacting(tap).not_interacting(diff)
        replace_layer(layout, cell, implant, region - ring)
        implants += ring.count()

    # Write the damaged layout in place
    write_layout(layout, arguments.gds)
    print(f"delete_guard_ring: {cell.name}: deleted the tap, its {contacts} contacts and its implant "
          f"({implants} polygons) from {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
