# Two-stage Miller op-amp block

import os
from pathlib import Path

from gusla.blocks.cgm_bias import CgmBias
from gusla.blocks.netlist import Block, Instance, SizesError, device, mos_cells, read_sizes, value
from gusla.checks.netlist import check_text
from gusla.primitives.diffpair import DiffPair
from gusla.primitives.mim import MimArray
from gusla.primitives.mirror import Mirror
from gusla.primitives.resistor import ResistorArray

SIZES = Path("gusla/blocks/opamp_sizes.toml")


class Opamp(Block):
    """The two-stage Miller op-amp with a constant-gm bias and a class-AB output.

    The PMOS pair M1, M2 with its tail M5 drives the NMOS mirror M3, M4, whose output G6
    is the gate of the pull-down M6.  The pair's n-well is on VDD, so that its gates load the
    tail node little.  The floating source MB1, MB2 between G6 and G7, fed by M8 and sunk by
    M9, drives the pull-up M7.  M8 mirrors the replica diode M16, whose current M17 sinks from
    NB as M9 does, so that feed and sink carry the same current whatever the bias core's
    mismatch.  The cascode M18, a copy of MB1 on VB1, holds M17's drain at G6's level, so that
    a VDD ripple on the diode's node PF leaves M17's current alone.  Two translinear loops set the output
    current: M11 on M12 against MB1 on M6, and M14 under M15 against MB2 under M7.  Cc
    runs from OUT to node CZ and Rz from CZ to G6.  Rz and the bias resistor Rb are units
    of one resistor array.
    """

    name = "opamp"
    ports = ("VDD", "VSS", "INP", "INN", "OUT")
    title = "two-stage Miller op-amp, constant-gm bias, class-AB output"

    def __init__(self, path=SIZES):
        self.path = Path(path)
        data = read_sizes(self.path)
        cells = mos_cells(data, self.path)
        try:
            pair = data["pair"]
            self.pair = DiffPair(value(data, path, "pair", "type"), value(data, path, "pair", "w"),
                                 value(data, path, "pair", "l"), value(data, path, "pair", "fingers"),
                                 pair.get("dummies", 1))
            load = data["mirror"]
            self.load = Mirror(value(data, path, "mirror", "type"), value(data, path, "mirror", "w"),
                               value(data, path, "mirror", "l"), tuple(value(data, path, "mirror", "ratio")),
                               load.get("dummies", 1))
            self.miller = MimArray(value(data, path, "miller", "w"), value(data, path, "miller", "l"),
                                   value(data, path, "miller", "rows"), value(data, path, "miller", "columns"))
            self.resistors = ResistorArray(
                value(data, path, "resistors", "w"), value(data, path, "resistors", "l"),
                (("RZ", value(data, path, "resistors", "rz_units")),
                 ("RB", value(data, path, "resistors", "rb_units"))),
                data["resistors"].get("dummies", 1))
        except ValueError as error:
            if isinstance(error, SizesError):
                raise
            raise SizesError(f"{path}: {error}") from None
        names = ("M5", "M6", "M7", "MB1", "MB2", "M8", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16",
                 "M17", "M18")
        self.parts = {name: device(cells, self.path, name) for name in names}
        self.bias = CgmBias(data, cells, self.path)

    def instances(self):
        part = self.parts
        return [
            # Input pair, tail and load mirror
            Instance("XPAIR", self.pair, ("LOAD", "G6", "INN", "INP", "TAIL", "VDD")),
            Instance("XM5", part["M5"], ("TAIL", "PB", "VDD", "VDD")),
            Instance("XLOAD", self.load, ("LOAD", "G6", "VSS", "VSS")),

            # Class-AB output and its floating source
            Instance("XM6", part["M6"], ("OUT", "G6", "VSS", "VSS")),
            Instance("XM7", part["M7"], ("OUT", "G7", "VDD", "VDD")),
            Instance("XMB1", part["MB1"], ("G7", "VB1", "G6", "VSS")),
            Instance("XMB2", part["MB2"], ("G6", "VB2", "G7", "VDD")),
            Instance("XM8", part["M8"], ("G7", "PF", "VDD", "VDD")),
            Instance("XM9", part["M9"], ("G6", "NB", "VSS", "VSS")),
            Instance("XM16", part["M16"], ("PF", "PF", "VDD", "VDD")),
            Instance("XM17", part["M17"], ("PC", "NB", "VSS", "VSS")),
            Instance("XM18", part["M18"], ("PF", "VB1", "PC", "VSS")),

            # Translinear references
            Instance("XM10", part["M10"], ("VB1", "PB", "VDD", "VDD")),
            Instance("XM11", part["M11"], ("VB1", "VB1", "N12", "VSS")),
            Instance("XM12", part["M12"], ("N12", "N12", "VSS", "VSS")),
            Instance("XM13", part["M13"], ("VB2", "NB", "VSS", "VSS")),
            Instance("XM14", part["M14"], ("VB2", "VB2", "N15", "VDD")),
            Instance("XM15", part["M15"], ("N15", "N15", "VDD", "VDD")),

            # Compensation and bias
            Instance("XCC", self.miller, ("CZ", "OUT")),
            Instance("XRES", self.resistors, ("CZ", "G6", "VDD", "RS", "VSS")),
            Instance("XBIAS", self.bias, ("VDD", "VSS", "PB", "NB", "RS")),
        ]

    def netlist(self):
        """Return the op-amp's netlist with its generated header."""
        header = [f"opamp: {self.title}",
                  f"Generated by gusla.blocks.opamp (gusla build) from {os.path.relpath(self.path)}. Do not edit:",
                  "change the sizing, run gusla size and then gusla build."]
        return self.spice(header)


def write_netlist(sizes=SIZES, out="build/spice/opamp.spice"):
    """Write the op-amp's netlist after checking it holds no ideal element, and return its path."""
    text = Opamp(sizes).netlist()
    found = check_text(text)
    if found:
        raise SizesError(f"the op-amp netlist holds {len(found)} refused lines, first {found[0]}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
