# Deliberate test bug: delete a ring unit

import argparse
import sys

import klayout.db as kdb

from gusla import tech

from flat_cell import layer_region, read_flat_cell, replace_layer, write_layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Deliberate test bug: delete the capm and its via3 of the lower "
                                                 "left unit of a MIM array, a dummy where the array has its ring, "
                                                 "from a flat one-cell GDS in place.")
    parser.add_argument("gds", help="layout to damage")
    arguments = parser.parse_args(argv)

    # Read the one flat cell
    found = read_flat_cell(arguments.gds, "delete_ring_unit")
    if found is None:
        return 2
    layout, cell = found
    capm, via3 = layer_region(layout, cell, tech.CAPM).merged(), layer_region(layout, cell, tech.VIA3)

    # Find the lower left unit
    units = sorted(capm.each(), key=lambda unit: (unit.bbox().bottom, unit.bbox().left))
    if len(units) < 2:
        print(f"delete_ring_unit: {arguments.gds}: {len(units)} capm units, expected an array", file=sys.stderr)
        return 2
    unit = kdb.Region(units[0])

    # Delete its capm and the via3 on it
    vias = via3.inside(unit)
    replace_layer(layout, cell, tech.CAPM, capm - unit)
    replace_layer(layout, cell, tech.VIA3, via3 - vias)

    # Write the damaged layout in place
    write_layout(layout, arguments.gds)
    centre = unit.bbox().center()
    print(f"delete_ring_unit: {cell.name}: deleted the lower left unit at ({centre.x * layout.dbu:.3f}, "
          f"{centre.y * layout.dbu:.3f}) with {vias.count()} via3 in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
