# Deliberate test bug: delete the guard ring

import argparse
import sys

import klayout.db as kdb

from gusla import tech


def layer_region(layout, cell, layer):
    """Return the shapes of one layer of a flat cell as a region."""
    return kdb.Region(cell.shapes(layout.layer(*layer)))


def replace_layer(layout, cell, layer, region):
    """Put a region in place of a layer's shapes."""
    shapes = cell.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: delete the tap ring of a flat one-cell GDS, "
                                                 "with its contacts and implant, in place, so that no closed ring "
                                                 "remains.")
    parser.add_argument("gds", help="layout to damage")
    arguments = parser.parse_args(argv)

    # Read the one flat cell
    layout = kdb.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        print(f"delete_guard_ring: {arguments.gds}: can't read the layout: {error}", file=sys.stderr)
        return 2
    cells = list(layout.top_cells())
    if len(cells) != 1:
        print(f"delete_guard_ring: {arguments.gds}: {len(cells)} top cells, expected one", file=sys.stderr)
        return 2
    cell = cells[0]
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
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(arguments.gds, options)
    print(f"delete_guard_ring: {cell.name}: deleted the tap, its {contacts} contacts and its implant "
          f"({implants} polygons) from {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
