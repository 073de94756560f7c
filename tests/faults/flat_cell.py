# Flat cell access for the fault scripts

import sys

import klayout.db as kdb


def read_flat_cell(path, script):
    """Read a GDS of one flat top cell, or print why not and return None."""
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"{script}: {path}: can't read the layout: {error}", file=sys.stderr)
        return None
    cells = list(layout.top_cells())
    if len(cells) != 1:
        print(f"{script}: {path}: {len(cells)} top cells, expected one", file=sys.stderr)
        return None
    return layout, cells[0]


def layer_region(layout, cell, layer):
    """Return the shapes of one layer of a flat cell as a region."""
    return kdb.Region(cell.shapes(layout.layer(*layer)))


def replace_layer(layout, cell, layer, region):
    """Put a region in place of a layer's shapes."""
    shapes = cell.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def write_layout(layout, path):
    """Write a damaged layout in place, without time stamps."""
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
