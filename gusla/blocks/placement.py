# Placed cells of a block layout

import functools
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from gusla import tech
from gusla.primitive import LEF_LAYERS, Box, box_in_units, gds_bytes, lef_text, write_drawing

# Name each instance in the GDS by the property that Magic reads as an instance's name
INSTANCE_NAME = 61

SIDES = ("bottom", "top", "left", "right")


@functools.lru_cache(maxsize=None)
def cell_drawing(cell):
    """Return a primitive's drawing, drawn once for every instance of the cell."""
    return cell.drawing()


@functools.lru_cache(maxsize=None)
def cell_extent(cell):
    """Return the extent of a primitive's drawing, found once for every instance of the cell."""
    return cell_drawing(cell).extent()


def flatten(block, ports=None, path=None):
    """Return the primitive instances of a block and of the blocks inside it, their nets named in the top block.

    ports maps a lower block's ports to the nets outside it, and path is its instance's name. A net
    inside a lower block that is not one of its ports is named PATH/NET.
    """
    found = []
    for instance in block.instances():
        nets = tuple(net if ports is None else ports.get(net, f"{path}/{net}") for net in instance.nets)
        if hasattr(instance.cell, "instances"):
            inner_path = instance.name if path is None else f"{path}/{instance.name}"
            found += flatten(instance.cell, dict(zip(instance.cell.ports, nets)), inner_path)
        else:
            found.append(type(instance)(instance.name, instance.cell, nets))
    return found


@dataclass(frozen=True)
class Placed:
    """One primitive instance placed in a block, its extent's lower left corner at x, y in um.

    flip_x mirrors the cell left to right and flip_y top to bottom, both within its extent.
    """
    instance: object
    x: float
    y: float
    flip_x: bool = False
    flip_y: bool = False

    @property
    def name(self):
        return self.instance.name

    @property
    def cell(self):
        return self.instance.cell

    @property
    def width(self):
        return cell_extent(self.cell).width

    @property
    def height(self):
        return cell_extent(self.cell).height

    @property
    def extent(self):
        return Box(self.x, self.y, self.x + self.width, self.y + self.height)

    def place(self, box):
        """Return a box of the cell's drawing where it lies in the block."""
        left, right = (self.width - box.right, self.width - box.left) if self.flip_x else (box.left, box.right)
        bottom, top = (self.height - box.top, self.height - box.bottom) if self.flip_y else (box.bottom, box.top)
        return Box(round(self.x + left, 3), round(self.y + bottom, 3), round(self.x + right, 3), round(self.y + top, 3))

    def net(self, port):
        """Return the block net on a port of the instance."""
        if port not in self.cell.ports:
            raise ValueError(f"{self.name}: {self.cell.name} has no port {port}: allowed {' '.join(self.cell.ports)}")
        return self.instance.nets[self.cell.ports.index(port)]

    def pins(self, port):
        """Return every pin rectangle of a port as (layer, box) in the block."""
        found = [(layer, self.place(box)) for name, layer, box in cell_drawing(self.cell).pins if name == port]
        if not found:
            raise ValueError(f"{self.name}: {self.cell.name} draws no pin {port}")
        return found

    def pin(self, port, side=None):
        """Return one pin rectangle of a port as (layer, box), the outermost on a side where there are several."""
        found = self.pins(port)
        if len(found) == 1 and side is None:
            return found[0]
        if side not in SIDES:
            raise ValueError(f"{self.name}: port {port} has {len(found)} pins: name a side, one of {', '.join(SIDES)}")
        keys = {"bottom": lambda item: item[1].bottom, "top": lambda item: -item[1].top,
                "left": lambda item: item[1].left, "right": lambda item: -item[1].right}
        return min(found, key=keys[side])

    def trans(self, dbu):
        """Return the klayout.db transformation that places the cell."""
        x = round((self.x + (self.width if self.flip_x else 0)) / dbu)
        y = round((self.y + (self.height if self.flip_y else 0)) / dbu)
        rotation = {(False, False): kdb.Trans.R0, (False, True): kdb.Trans.M0,
                    (True, False): kdb.Trans.M90, (True, True): kdb.Trans.R180}[(self.flip_x, self.flip_y)]
        return kdb.Trans(rotation, x, y)


def block_gds(name, placements, drawing):
    """Return the GDS bytes of a block: one instance of a cell for each placement, and the block's own drawing."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    cells = {}
    for placed in placements:
        cell = placed.cell
        if cell.name not in cells:
            cells[cell.name] = layout.create_cell(cell.name)
            write_drawing(layout, cells[cell.name], cell_drawing(cell))
        instance = top.insert(kdb.CellInstArray(cells[cell.name].cell_index(), placed.trans(layout.dbu)))
        instance.set_property(INSTANCE_NAME, placed.name)
    write_drawing(layout, top, drawing)
    return gds_bytes(layout)


def block_lef(name, ports, outline, pins, gds, uses=None):
    """Return the LEF abstract of a block from its GDS bytes.

    Each port's pin rectangles come from the block's drawing. Every other shape on li1 to met4,
    in the cells and the wiring alike, becomes an obstruction, cut into rectangles.
    """
    layout = kdb.Layout()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.gds"
        path.write_bytes(gds)
        layout.read(str(path))
    top = layout.cell(name)
    scale = 1 / layout.dbu

    # Obstruct all metal but the pins, flattened through the cells
    pinned = {}
    for _, layer, box in pins:
        pinned.setdefault(layer, kdb.Region()).insert(box_in_units(box, scale))
    obstructions = {}
    for layer in LEF_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged() - pinned.get(layer, kdb.Region())
        obstructions[layer] = [Box(found.left / scale, found.bottom / scale, found.right / scale, found.top / scale)
                               for found in (polygon.bbox() for polygon in
                                             region.decompose_trapezoids_to_region().each())]
    return lef_text(name, ports, outline, pins, obstructions, uses)
