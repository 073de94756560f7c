# Input offset budget

import math
from dataclasses import dataclass
from pathlib import Path

from gusla.sizing import kit

# Read the threshold mismatch from the kit's global parameters, in V um
MISMATCH_FILE = "models_global.spice"
MISMATCH_PARAMETER = "sw_mm_vth0_sky130_fd_pr__{type}_g5v0d10v5"


class BudgetError(ValueError):
    """A group of the offset budget that can't be counted."""


@dataclass(frozen=True)
class Group:
    """Devices that mismatch alike: each with its own gate area in um2 and its offset per volt on its gate."""

    name: str
    type: str
    areas: tuple
    gain: float


@dataclass(frozen=True)
class Share:
    """One group's share of the offset sigma, in V."""

    group: Group
    sigma: float


def coefficient(type, folder=None):
    """Return the kit's threshold mismatch of one device type in V um, over the root of W L."""
    if type not in ("nfet", "pfet"):
        raise BudgetError(f"type = {type!r} is unknown: allowed nfet, pfet")
    path = Path(kit.kit_folder(folder)) / MISMATCH_FILE
    return kit.read_parameter(path, MISMATCH_PARAMETER.format(type=type))


def group_sigma(group, coefficients):
    """Return a group's offset sigma: each device's threshold sigma times the gain, in quadrature."""
    if not group.areas:
        raise BudgetError(f"{group.name}: no gate area given")
    if group.type not in coefficients:
        raise BudgetError(f"{group.name}: no mismatch coefficient for type {group.type!r}")
    total = 0.0
    for area in group.areas:
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not area > 0:
            raise BudgetError(f"{group.name}: gate area {area!r} um2 is not above 0")
        total += (group.gain * coefficients[group.type] / math.sqrt(area)) ** 2
    return math.sqrt(total)


def budget(groups, coefficients):
    """Return every group's share, largest first (the first given of equals), and the total sigma in V."""
    shares = [Share(group, group_sigma(group, coefficients)) for group in groups]
    if not shares:
        raise BudgetError("no groups to count")
    ranked = sorted(shares, key=lambda share: -share.sigma)
    return ranked, math.sqrt(sum(share.sigma ** 2 for share in shares))
