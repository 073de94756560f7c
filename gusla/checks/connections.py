# Block connection check

import klayout.db as kdb

from gusla import tech
from gusla.checks.connectivity import read_layout

# Connect li1 up to met4, without poly and diffusion, so that each pin of a cell is a net of its own
METALS = (tech.LI1, tech.MET1, tech.MET2, tech.MET3, tech.MET4)
CUTS = ((tech.LI1, tech.MCON, tech.MET1), (tech.MET1, tech.VIA1, tech.MET2), (tech.MET2, tech.VIA2, tech.MET3))


class WiringError(Exception):
    """A layout that can't be read or probed."""


def metal_nets(layout, cell):
    """Extract the metal nets of a cell, flattened, and return the extractor and its metal layers.

    A via3 over capm joins a MIM unit's top plate to met4 and not the met3 under it.
    """
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {layer: extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")
              for layer in METALS + (tech.MCON, tech.VIA1, tech.VIA2, tech.VIA3, tech.CAPM)}
    for layer in METALS + (tech.MCON, tech.VIA1, tech.VIA2):
        extractor.connect(layers[layer])
    for lower, cut, upper in CUTS:
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])

    # Join met4 to met3 only through a via3 off the capacitor's top plate
    top_via = layers[tech.VIA3] & layers[tech.CAPM]
    bottom_via = layers[tech.VIA3] - layers[tech.CAPM]
    extractor.register(top_via, "top_via")
    extractor.register(bottom_via, "bottom_via")
    for region in (top_via, bottom_via):
        extractor.connect(region)
    extractor.connect(top_via, layers[tech.MET4])
    extractor.connect(bottom_via, layers[tech.MET4])
    extractor.connect(bottom_via, layers[tech.MET3])
    extractor.extract_netlist()
    return extractor, layers


def read_top(path):
    """Read a GDS and return its layout and its one top cell."""
    layout = read_layout(path, WiringError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def check_pins(path, pins):
    """Return the faults of a block's wiring: nets joined to each other and nets split in pieces.

    pins holds (net, where, layer, box) for every pin of every instance and every port of the
    block, box in um in the top cell.  Each pin is probed at its box's centre on its metal.
    """
    layout, top = read_top(path)
    extractor, layers = metal_nets(layout, top)
    found = {}
    for net, where, layer, box in pins:
        centre = kdb.DPoint((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        probed = extractor.probe_net(layers[layer], centre)
        if probed is None:
            raise WiringError(f"{where}: no {layer} metal at ({centre.x:.3f}, {centre.y:.3f}) for net {net}")
        found.setdefault(probed.cluster_id, {}).setdefault(net, []).append(where)

    # Report shorts, then opens
    faults = []
    for nets in found.values():
        if len(nets) > 1:
            named = "; ".join(f"{net} at {', '.join(sorted(places)[:3])}" for net, places in sorted(nets.items()))
            faults.append(f"short: {named}")
    pieces = {}
    for nets in found.values():
        for net, places in nets.items():
            pieces.setdefault(net, []).append(sorted(places))
    for net, groups in sorted(pieces.items()):
        if len(groups) > 1:
            named = " | ".join(", ".join(group[:3]) for group in sorted(groups))
            faults.append(f"open: {net} is in {len(groups)} pieces: {named}")
    return faults
