# Common-centroid differential pair

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import Primitive, number_text, require, require_whole
from gusla.primitives.row import Row, check_row_fields, check_reach

MAX_FINGERS = 16


@dataclass(frozen=True)
class DiffPair(Primitive):
    """Two matched g5v0d10v5 transistors in common centroid on one diffusion row.

    The fingers run ABBA, repeated for more fingers (ABBAABBA for four a side), between
    shorted dummies at both ends, all in the guard ring.  Sizes are in um.
    """

    type: str
    w: float
    l: float
    fingers: int = 2
    dummies: int = 1

    def __post_init__(self):
        check_row_fields(self)
        finger_range = f"even whole numbers 2 to {MAX_FINGERS} a side"
        require_whole("fingers", self.fingers, finger_range)
        require("fingers", self.fingers, finger_range, 2, MAX_FINGERS)
        if self.fingers % 2:
            raise ValueError(f"fingers = {self.fingers!r} is odd: allowed {finger_range}")
        check_reach(self, self.row())

    @property
    def name(self):
        return (f"{self.type}_pair_w{number_text(self.w)}_l{number_text(self.l)}"
                f"_f{self.fingers}_d{self.dummies}")

    @property
    def ports(self):
        return ("D1", "D2", "G1", "G2", "S", "B")

    @property
    def sequence(self):
        """The device of each active finger, left to right."""
        return tuple("ABBA" * (self.fingers // 2))

    def row(self):
        # Tie the left dummies up and the right ones down, clear of the gate pads
        return Row(self.type, self.w, self.l, self.sequence, drains={"A": "D1", "B": "D2"},
                   gates={"A": "G1", "B": "G2"}, up={"G1"}, dummies=self.dummies,
                   tie_up=(True, False), upper_drain="D1")

    def devices(self):
        return self.row().netlist(tech.MOS_DEVICES[self.type])

    def drawing(self):
        return self.row().drawing()
