# Block netlists of primitives

import tomllib
from dataclasses import dataclass
from pathlib import Path

from gusla.primitives.mos import Mos


class SizesError(ValueError):
    """A sizes file that can't be read or that lacks a value."""


@dataclass(frozen=True)
class Instance:
    """One subcircuit call: a primitive or a block on its nets, in port order."""

    name: str
    cell: object
    nets: tuple

    def line(self):
        if len(self.nets) != len(self.cell.ports):
            raise ValueError(f"{self.name}: {len(self.nets)} nets for the {len(self.cell.ports)} ports "
                             f"{' '.join(self.cell.ports)} of {self.cell.name}")
        return f"{self.name} {' '.join(self.nets)} {self.cell.name}"


class Block:
    """A subcircuit made of instances of primitives and smaller blocks."""

    name = ""
    ports = ()
    title = ""

    def instances(self):
        raise NotImplementedError

    def subcircuit(self):
        """Return this block's own .subckt, without the cells it calls."""
        lines = [f"* {self.name}: {self.title}", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [instance.line() for instance in self.instances()]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def cells(self):
        """Return every primitive and block below this one, each once, callees before callers."""
        found = {}
        for instance in self.instances():
            cell = instance.cell
            if isinstance(cell, Block):
                for inner in cell.cells():
                    found.setdefault(inner.name, inner)
            found.setdefault(cell.name, cell)
        return list(found.values())

    def spice(self, header):
        """Return the netlist: the header lines, every cell below, then this block."""
        parts = ["\n".join(f"* {line}".rstrip() for line in header) + "\n"]
        for cell in self.cells():
            parts.append(cell.subcircuit() if isinstance(cell, Block) else cell.spice())
        parts.append(self.subcircuit())
        return "\n".join(parts)


def read_sizes(path):
    """Read a sizes file written by gusla size, or raise SizesError naming the file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizesError(f"{path}: can't read the sizes ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not TOML ({error})") from None
    for section in ("pair", "mirror", "mos", "miller", "resistors"):
        if section not in data:
            raise SizesError(f"{path}: no [{section}] section")
    return data


def value(data, path, section, key):
    """Return one value of a sizes section, or raise SizesError naming it."""
    try:
        return data[section][key]
    except KeyError:
        raise SizesError(f"{path}: [{section}] has no {key}") from None


def mos_cells(data, path):
    """Return the Mos cell of each [[mos]] entry, by device name."""
    cells = {}
    for entry in data["mos"]:
        name = entry.get("name")
        if name is None:
            raise SizesError(f"{path}: a [[mos]] entry has no name")
        try:
            cells[name] = Mos(entry["type"], entry["w"], entry["l"], entry["fingers"])
        except KeyError as error:
            raise SizesError(f"{path}: [[mos]] {name} has no {error.args[0]}") from None
        except ValueError as error:
            raise SizesError(f"{path}: [[mos]] {name}: {error}") from None
    return cells


def series_count(data, path, name):
    """Return how many pieces in series a [[mos]] device is built of, 1 where none is given."""
    for entry in data["mos"]:
        if entry.get("name") == name:
            count = entry.get("series", 1)
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizesError(f"{path}: [[mos]] {name} has series = {count!r}: allowed whole numbers from 1")
            return count
    raise SizesError(f"{path}: no [[mos]] entry for {name}")


def device(cells, path, name):
    """Return the Mos cell of a device, or raise SizesError."""
    if name not in cells:
        raise SizesError(f"{path}: no [[mos]] entry for {name}")
    return cells[name]
