# Ratioed current mirror

from dataclasses import dataclass

from gusla import tech
from gusla.primitive import Primitive, number_text, require_whole
from gusla.primitives.row import Row, check_row_fields, check_reach, mirrored_sequence

MAX_UNITS = 8


@dataclass(frozen=True)
class Mirror(Primitive):
    """A current mirror of ratio m:n in unit fingers, interdigitated about one centroid.

    The row holds the ratio twice, the right half the mirror image of the left, so the
    input device has 2m fingers and the output 2n.  The gates are joined to the input's
    drain.  Shorted dummies end the row on both sides, all in the guard ring.  Sizes are
    in um.
    """

    type: str
    w: float
    l: float
    ratio: tuple = (1, 1)
    dummies: int = 1

    def __post_init__(self):
        check_row_fields(self)
        ratio_range = f"two whole numbers m:n, each 1 to {MAX_UNITS}"
        if isinstance(self.ratio, list):
            object.__setattr__(self, "ratio", tuple(self.ratio))
        if not isinstance(self.ratio, tuple) or len(self.ratio) != 2:
            raise ValueError(f"ratio = {self.ratio!r} is not a pair: allowed {ratio_range}")
        for value in self.ratio:
            require_whole("ratio", value, ratio_range)
            if not 1 <= value <= MAX_UNITS:
                raise ValueError(f"ratio = {self.ratio!r} is out of range: allowed {ratio_range}")
        check_reach(self, self.row())

    @property
    def name(self):
        return (f"{self.type}_mirror_w{number_text(self.w)}_l{number_text(self.l)}"
                f"_r{self.ratio[0]}to{self.ratio[1]}_d{self.dummies}")

    @property
    def ports(self):
        return ("DIN", "DOUT", "S", "B")

    @property
    def sequence(self):
        """The device of each active finger, left to right: I for input, O for output."""
        return mirrored_sequence("I", "O", *self.ratio)

    def row(self):
        return Row(self.type, self.w, self.l, self.sequence, drains={"I": "DIN", "O": "DOUT"},
                   gates={"I": "G", "O": "G"}, up={"G"}, dummies=self.dummies,
                   tie_up=(False, False), upper_drain="DIN", gate_to_drain="G")

    def devices(self):
        lines = self.row().netlist(tech.MOS_DEVICES[self.type])
        return [(instance, tuple("DIN" if net == "G" else net for net in nets), device, parameters)
                for instance, nets, device, parameters in lines]

    def drawing(self):
        return self.row().drawing()
