# Flat cell access for the fault scripts

import sys

import klayout.db as kdb


def read_layout(path, script):
    """Read a GDS, or print why not and return None."""
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"{script}: {path}: can't read the layout: {error}", file=sys.stderr)
        return None
    return layout


def read_flat_cell(path, script):
    """Read a GDS of one flat top cell, or print why not and return None."""
    layout = read_layout(path, script)
    if layout is None:
        return None
    cells = list(layout.top_cells())
    if len(cells) != 1:
        print(f"{script}: {path}: {len(cells)} top cells, expected one", file=sys.stderr)
        return None
    return layout, cells[0]


def read_named_cell(path, script, name):
    """Read a GDS and find one flat cell by name anywhere in its hierarchy, or print why not and return None."""
    layout = read_layout(path, script)
    if layout is None:
        return None
    cell = layout.cell(name)
    if cell is None:
        print(f"{script}: {path}: no cell {name}", file=sys.stderr)
        return None
    if not cell.is_leaf():
        print(f"{script}: {path}: {name} holds instances, expected a flat cell", file=sys.stderr)
        return None
    return layout, cell


def placements(cell):
    """Count the placements of a cell below the top cells, through every level and array."""
    layout = cell.layout()
    count = 0
    for parent in cell.each_parent_inst():
        above = layout.cell(parent.parent_cell_index())
        count += parent.child_inst().cell_inst.size() * (1 if above.is_top() else placements(above))
    return count


def read_part(path, script, part):
    """Read the op-amp block's GDS and find the cell of one of its parts, or print why not and return None.

    The parts are the op-amp's input pair and load mirror.  The part's cell must be placed
    once, since damaging a cell damages every placement of it.
    """
    from gusla.blocks.opamp import Opamp
    opamp = Opamp()
    parts = {"pair": opamp.pair.name, "mirror": opamp.load.name}
    if part not in parts:
        print(f"{script}: {path}: the op-amp has no part {part}, only {' and '.join(parts)}", file=sys.stderr)
        return None
    found = read_named_cell(path, script, parts[part])
    if found is None:
        return None
    count = placements(found[1])
    if count != 1:
        print(f"{script}: {path}: the {part} cell {parts[part]} is placed {count} times, expected once, "
              "since damaging it would damage every placement", file=sys.stderr)
        return None
    return found


def read_part_or_flat_cell(path, script, part):
    """Read the cell to damage, the part's cell inside the block or else the one flat top cell."""
    if part is None:
        return read_flat_cell(path, script)
    return read_part(path, script, part)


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
