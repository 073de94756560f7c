# gm/ID tables and look-up

import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

# Find the committed tables beside the package
DATA = Path(__file__).resolve().parent.parent.parent / "data" / "gmid"

COLUMNS = ("vgs_v", "id_w_a_per_um", "gm_id_per_v", "gm_gds", "ft_hz", "vdsat_v")
HEADER_KEYS = ("device", "process", "temp_c", "w_um", "l_um", "vds_v")
TYPES = ("nfet", "pfet")
PROCESSES = ("tt", "ss", "ff")


class TableError(ValueError):
    """A gm/ID table that is missing, garbled or asked outside its range."""


def number_text(value):
    """Write a number for a file name, with p for the decimal point and m for a minus sign."""
    text = f"{abs(value):.3f}".rstrip("0").rstrip(".").replace(".", "p")
    return ("m" if value < 0 else "") + text


def table_name(type, process, temp, length, vds):
    """Return the file name of one table, such as pfet_ff_125c_l2_vds2.csv."""
    return f"{type}_{process}_{number_text(temp)}c_l{number_text(length)}_vds{number_text(vds)}.csv"


@dataclass(frozen=True)
class Table:
    """One device's quantities against VGS at one process, temperature, L and VDS.

    A pfet table holds magnitudes (VSG, VSD and |ID|).  Look-ups interpolate with a
    monotone cubic and refuse a point outside the table's range.
    """

    path: Path
    device: str
    process: str
    temp: float
    w: float
    l: float
    vds: float
    columns: dict = field(repr=False)
    curves: dict = field(default_factory=dict, repr=False, compare=False)

    def curve(self, key, axis, values):
        """Return a monotone cubic through the points, built once for each key."""
        if key not in self.curves:
            self.curves[key] = PchipInterpolator(axis, values)
        return self.curves[key]

    @property
    def type(self):
        return "pfet" if "pfet" in self.device else "nfet"

    def at(self, column, value):
        """Return every column at the point where one column has the value.

        column is vgs_v, id_w_a_per_um or gm_id_per_v.  gm/ID is looked up on the branch
        where it falls steadily up to the table's last row.  Some tables peak twice in weak
        inversion (nfet at L 3 and 4 um), and a gm/ID above that branch is refused.
        """
        if column not in ("vgs_v", "id_w_a_per_um", "gm_id_per_v"):
            raise TableError(f"{self.path.name}: can't look up by {column!r}: allowed vgs_v, id_w_a_per_um "
                             f"or gm_id_per_v")
        if not math.isfinite(value):
            raise TableError(f"{self.path.name}: {column} = {value!r} is not a number")
        vgs = self.columns["vgs_v"]
        known = self.columns[column]

        # Interpolate gm/ID on its falling branch at the top of the table, against -gm/ID
        if column == "gm_id_per_v":
            start = len(known) - 1
            while start > 0 and known[start - 1] > known[start]:
                start -= 1
            axis, along, wanted = -known[start:], vgs[start:], -value
            low, high = float(known[-1]), float(known[start])
        else:
            axis, along, wanted = known, vgs, value
            low, high = float(known[0]), float(known[-1])
        if not low <= value <= high:
            raise TableError(f"{self.path.name}: {column} = {value:.6g} is outside the table's {low:.6g} "
                             f"to {high:.6g}; the table is never extrapolated")

        # Find VGS at the point, then every column at that VGS
        point = value if column == "vgs_v" else float(self.curve(column, axis, along)(wanted))
        return {name: (point if name == "vgs_v" else float(self.curve(("vgs_v", name), vgs, values)(point)))
                for name, values in self.columns.items()}


def parse_number(text, path, line_number):
    """Read one number of a table, or fail naming the file and line."""
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}: line {line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: line {line_number}: {text!r} is not a finite number")
    return value


def load_table(path):
    """Read a table and check its header, columns and rows."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: can't read the gm/ID table ({error.strerror})") from None

    # Read the header
    header = {}
    index = 0
    while index < len(lines) and lines[index].startswith("#"):
        key, equals, value = lines[index][1:].partition("=")
        if equals:
            header[key.strip()] = value.strip()
        index += 1
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")
    if index >= len(lines) or tuple(lines[index].split(",")) != COLUMNS:
        raise TableError(f"{path}: line {index + 1}: expected the columns {','.join(COLUMNS)}")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[index + 1:], index + 2):
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}: line {number}: {len(cells)} values where {len(COLUMNS)} are expected")
        rows.append([parse_number(cell, path, number) for cell in cells])
    if len(rows) < 4:
        raise TableError(f"{path}: {len(rows)} rows, too few to interpolate")
    data = np.array(rows)

    # Require a rising VGS and a rising current
    for column in ("vgs_v", "id_w_a_per_um"):
        values = data[:, COLUMNS.index(column)]
        if not np.all(np.diff(values) > 0):
            bad = int(np.argmax(np.diff(values) <= 0)) + index + 3
            raise TableError(f"{path}: line {bad}: {column} does not rise")

    try:
        numbers = {key: float(header[key]) for key in ("temp_c", "w_um", "l_um", "vds_v")}
    except ValueError:
        raise TableError(f"{path}: header holds a value that is not a number") from None
    if header.get("process") not in PROCESSES:
        raise TableError(f"{path}: process {header.get('process')!r} is not one of {', '.join(PROCESSES)}")
    return Table(path=path, device=header["device"], process=header["process"], temp=numbers["temp_c"],
                 w=numbers["w_um"], l=numbers["l_um"], vds=numbers["vds_v"],
                 columns={name: data[:, number] for number, name in enumerate(COLUMNS)})


@lru_cache(maxsize=None)
def table(type, process, temp, length, vds, folder=DATA):
    """Return the committed table of one device at one process, temperature, L and VDS."""
    if type not in TYPES:
        raise TableError(f"type {type!r} has no gm/ID table: allowed {', '.join(TYPES)}")
    path = Path(folder) / table_name(type, process, temp, length, vds)
    if not path.exists():
        raise TableError(f"{path}: no gm/ID table for {type} at {process}, {temp:g} C, L {length:g} um, "
                         f"VDS {vds:g} V (run make gmid)")
    found = load_table(path)
    stated = (found.process, found.temp, found.l, found.vds)
    if stated != (process, temp, length, vds) or found.type != type:
        raise TableError(f"{path}: its header says {found.device} at {stated}, not its file name")
    return found
