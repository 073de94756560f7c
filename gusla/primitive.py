# Primitive base and drawing helpers

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from gusla import tech


def number_text(value):
    """Write a size in um for a cell name, with p for the decimal point."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def require(field, value, allowed, low=None, high=None):
    """Raise ValueError naming the field, its value and the allowed range."""
    if low is not None and value < low - 1e-9:
        raise ValueError(f"{field} = {value!r} is out of range: allowed {allowed}")
    if high is not None and value > high + 1e-9:
        raise ValueError(f"{field} = {value!r} is out of range: allowed {allowed}")


def require_number(field, value, allowed):
    """Reject a value that is not a plain number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{field} = {value!r} is not a number: allowed {allowed}")


def require_whole(field, value, allowed):
    """Reject a value that is not a whole number."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{field} = {value!r} is not a whole number: allowed {allowed}")


def require_on_grid(field, value, allowed):
    """Reject a size off the 5 nm drawing grid."""
    if abs(tech.snap(value) - value) > 1e-9:
        raise ValueError(f"{field} = {value!r} is off the {tech.GRID} um grid: allowed {allowed}")


def require_named_counts(field, value, allowed, most, kind):
    """Return one to most (name, count) pairs as a tuple of tuples, or raise ValueError.

    A TOML list of lists is taken too.  Names are upper-case letters, each used once, and
    counts are whole numbers from 1.
    """
    if not isinstance(value, (list, tuple)) or not 1 <= len(value) <= most:
        raise ValueError(f"{field} = {value!r} is not one {'or two ' if most == 2 else ''}pairs: allowed {allowed}")
    pairs = []
    for pair in value:
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise ValueError(f"{field} = {value!r} holds {pair!r}, which is not a pair: allowed {allowed}")
        name, count = pair
        if not isinstance(name, str) or not re.fullmatch(r"[A-Z]+", name):
            raise ValueError(f"{field} = {value!r} names a {kind} {name!r}: allowed {allowed}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{field} = {value!r} gives {name} {count!r} units: allowed {allowed}")
        pairs.append((name, count))
    names = [name for name, _ in pairs]
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"{field} = {value!r} uses the name {name} twice: allowed {allowed}")
    return tuple(pairs)


@dataclass(frozen=True)
class Box:
    """Rectangle in um, lower left and upper right."""
    left: float
    bottom: float
    right: float
    top: float

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))


def cut_positions(low, high, size, space):
    """Place as many cuts as fit between low and high, centred, and return their lower edges."""
    span = high - low
    if span < size - 1e-9:
        return []
    count = int((span - size) / (size + space) + 1e-9) + 1
    used = count * size + (count - 1) * space
    start = tech.snap(low + (span - used) / 2)
    return [round(start + index * (size + space), 3) for index in range(count)]


class Drawing:
    """Rectangles by layer, pins and labels of one cell, in um."""

    def __init__(self):
        self.shapes = {}
        self.pins = []
        self.labels = []

    def add(self, layer, box):
        """Add one rectangle, snapped to the grid."""
        snapped = Box(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))
        if snapped.width <= 0 or snapped.height <= 0:
            raise ValueError(f"empty rectangle on layer {layer}: {box}")
        self.shapes.setdefault(layer, []).append(snapped)
        return snapped

    def cuts(self, layer, box, size, space):
        """Fill a box with a centred array of square cuts."""
        placed = []
        for y in cut_positions(box.bottom, box.top, size, space):
            for x in cut_positions(box.left, box.right, size, space):
                placed.append(self.add(layer, Box(x, y, x + size, y + size)))
        return placed

    def pin(self, port, box, layer=tech.MET1):
        """Mark a metal rectangle as a port."""
        self.pins.append((port, layer, self.add(layer, box)))

    def label(self, name, layer, box):
        """Name the net of a metal rectangle with a text label, without a pin."""
        self.labels.append((name, layer, box))

    def extent(self, layers=None):
        """Bounding box of the given layers, or of all."""
        boxes = [box for layer, found in self.shapes.items()
                 if layers is None or layer in layers for box in found]
        if not boxes:
            raise ValueError("nothing drawn")
        total = boxes[0]
        for box in boxes[1:]:
            total = total.union(box)
        return total

    def merge(self, other):
        """Copy another drawing's shapes and pins into this one."""
        for layer, boxes in other.shapes.items():
            self.shapes.setdefault(layer, []).extend(boxes)
        self.pins.extend(other.pins)
        self.labels.extend(other.labels)

    def moved(self, dx, dy):
        """Return a copy shifted by dx, dy."""
        shifted = Drawing()
        for layer, boxes in self.shapes.items():
            shifted.shapes[layer] = [box.moved(dx, dy) for box in boxes]
        shifted.pins = [(port, layer, box.moved(dx, dy)) for port, layer, box in self.pins]
        shifted.labels = [(name, layer, box.moved(dx, dy)) for name, layer, box in self.labels]
        return shifted


def label_layers(layer):
    """Return the pin and label purposes of a metal layer."""
    return {tech.MET1: (tech.MET1_PIN, tech.MET1_LABEL), tech.MET2: (tech.MET2_PIN, tech.MET2_LABEL),
            tech.MET3: (tech.MET3_PIN, tech.MET3_LABEL), tech.MET4: (tech.MET4_PIN, tech.MET4_LABEL)}[layer]


def box_in_units(box, scale):
    """Convert a box in um to a klayout.db box in database units."""
    return kdb.Box(round(box.left * scale), round(box.bottom * scale),
                   round(box.right * scale), round(box.top * scale))


def write_drawing(layout, cell, drawing):
    """Write a drawing's merged shapes, pins and labels into a klayout.db cell."""
    scale = 1 / layout.dbu
    for (layer, datatype), boxes in sorted(drawing.shapes.items()):
        index = layout.layer(layer, datatype)
        region = kdb.Region()
        for box in boxes:
            region.insert(box_in_units(box, scale))
        region.merge()
        cell.shapes(index).insert(region)
    for port, layer, box in drawing.pins:
        pin_layer, text_layer = label_layers(layer)
        shape = box_in_units(box, scale)
        cell.shapes(layout.layer(*pin_layer)).insert(shape)
        centre = shape.center()
        cell.shapes(layout.layer(*text_layer)).insert(kdb.Text(port, kdb.Trans(centre.x, centre.y)))
    for name, layer, box in drawing.labels:
        _, text_layer = label_layers(layer)
        centre = box_in_units(box, scale).center()
        cell.shapes(layout.layer(*text_layer)).insert(kdb.Text(name, kdb.Trans(centre.x, centre.y)))


def gds_bytes(layout):
    """Return the GDS bytes of a klayout.db layout, without time stamps."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "gusla"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "layout.gds"
        layout.write(str(path), options)
        return path.read_bytes()


LEF_LAYERS = {tech.LI1: "li1", tech.MET1: "met1", tech.MET2: "met2", tech.MET3: "met3", tech.MET4: "met4"}


def lef_text(name, ports, outline, pins, obstructions, uses=None):
    """Return a LEF macro of a cell whose outline starts at the origin.

    pins holds (port, layer, box) and obstructions {layer: [box]}, in um. uses names the LEF use
    of a supply port (POWER, GROUND), every other port being a signal.
    """
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width:.3f} BY {outline.height:.3f} ;"]

    # Write the pins in port order
    for port in ports:
        found = [(layer, box) for pin_port, layer, box in pins if pin_port == port]
        if not found:
            raise ValueError(f"{name}: no pin drawn for port {port}")
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {(uses or {}).get(port, 'SIGNAL')} ;", "    PORT"]
        for layer, box in found:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;",
                      f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"]
        lines += ["    END", f"  END {port}"]

    # Write the obstructions layer by layer
    lines.append("  OBS")
    for layer in LEF_LAYERS:
        boxes = obstructions.get(layer, [])
        if not boxes:
            continue
        lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
        for box in sorted(boxes, key=lambda found: (found.bottom, found.left, found.top, found.right)):
            lines.append(f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Primitive:
    """One layout primitive: a single description writes its SPICE, GDS and LEF views."""

    @property
    def name(self):
        raise NotImplementedError

    @property
    def ports(self):
        raise NotImplementedError

    def drawing(self):
        """Return the cell's shapes with its lower left corner at the origin."""
        raise NotImplementedError

    def devices(self):
        """Return the kit devices as (instance, nets, device, parameters) lines of the subcircuit."""
        raise NotImplementedError

    def spice(self):
        """Return the subcircuit of kit devices."""
        lines = [f"* {self.name}: written by gusla from its {type(self).__name__} description",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for instance, nets, device, parameters in self.devices():
            values = " ".join(f"{key}={value}" for key, value in parameters)
            lines.append(f"{instance} {' '.join(nets)} {device} {values}".rstrip())
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def draw(self, layout):
        """Draw the cell into a klayout.db layout and return it."""
        cell = layout.create_cell(self.name)
        write_drawing(layout, cell, self.drawing())
        return cell

    def gds(self):
        """Return the GDS bytes of the cell, without time stamps."""
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        self.draw(layout)
        return gds_bytes(layout)

    def lef(self):
        """Return the LEF abstract: the outline, the pins and every shape on li1 to met4."""
        drawing = self.drawing()
        pinned = {(layer, box) for _, layer, box in drawing.pins}
        obstructions = {layer: [box for box in drawing.shapes.get(layer, []) if (layer, box) not in pinned]
                        for layer in LEF_LAYERS}
        return lef_text(self.name, self.ports, drawing.extent(), drawing.pins, obstructions)

    def write(self, build):
        """Write the SPICE, GDS and LEF views under a build folder."""
        build = Path(build)
        views = {build / "spice" / f"{self.name}.spice": self.spice().encode(),
                 build / "gds" / f"{self.name}.gds": self.gds(),
                 build / "lef" / f"{self.name}.lef": self.lef().encode()}
        for path, content in views.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_bytes(content)
        return list(views)
