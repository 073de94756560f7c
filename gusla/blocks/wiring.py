# Op-amp wiring budgets

from dataclasses import dataclass

from gusla.sizing.opamp import G6_WIRING, G7_WIRING, MIRROR_WIRING, OUTPUT_PARASITIC, TAIL_WIRING


@dataclass(frozen=True)
class Node:
    """One net of the op-amp with the wiring capacitance to VSS that its routing may add, in fF.

    allowance_ff is the wiring that the sizing assumed on the net, or None where it assumed none.
    """

    net: str
    title: str
    budget_ff: float
    allowance_ff: float | None


def femtofarads(farads):
    """Return a capacitance in F as fF, clear of the float's last digit."""
    return round(farads * 1e15, 6)


# Set each budget to the largest of 0, 25, 50 and 100 fF at which that node alone met every row of
# the loop and step benches at ff_cold, ff_hot and ss_cold, capped at the sizing's allowance. In
# `gusla wiring-budget -j 6` on the sizes of commit fecdb74, every node met every row with 100 fF, and
# all six at these budgets together left 66.9 deg of phase margin at ff_hot.
NODES = (
    Node("TAIL", "tail node of the input pair", 60, femtofarads(TAIL_WIRING)),
    Node("G6", "gate of the pull-down M6, the first stage's output", 45, femtofarads(G6_WIRING)),
    Node("G7", "gate of the pull-up M7", 35, femtofarads(G7_WIRING)),
    Node("LOAD", "diode node of the load mirror", 35, femtofarads(MIRROR_WIRING)),
    Node("CZ", "junction of Rz and Cc", 100, None),
    Node("OUT", "output", 100, femtofarads(OUTPUT_PARASITIC)),
)
