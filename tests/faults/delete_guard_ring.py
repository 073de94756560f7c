# Deliberate test bug: delete the guard ring

import argparse
import sys

import klayout.db as kdb

from gusla import tech

from flat_cell import layer_region, read_part_or_flat_cell, replace_layer, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: delete the tap ring of a flat one-cell GDS, "
                                                 "or of one part's cell inside the op-amp block, with its contacts "
                                                 "and implant, in place, so that no closed ring remains.")
    parser.add_argument("gds", help="layout to damage")
    parser.add_argument("--part", help="part of the op-amp block to damage, pair or mirror, keeping the hierarchy")
    arguments = parser.parse_args(argv)

    # Read the one flat cell, or the part's cell
    found = read_part_or_flat_cell(arguments.gds, "delete_guard_ring", arguments.part)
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
