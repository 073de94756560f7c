# Net extraction of drawn cells

from pathlib import Path

import klayout.db as kdb

from gusla import tech

# Connect the layers from tap, diffusion and poly up to met2
STACK = (tech.TAP, tech.DIFF, tech.POLY, tech.LICON, tech.LI1, tech.MCON, tech.MET1, tech.VIA1, tech.MET2)
JOINS = ((tech.TAP, tech.LICON), (tech.DIFF, tech.LICON), (tech.POLY, tech.LICON), (tech.LICON, tech.LI1),
         (tech.LI1, tech.MCON), (tech.MCON, tech.MET1), (tech.MET1, tech.VIA1), (tech.VIA1, tech.MET2))
LABELS = ((tech.MET1_LABEL, tech.MET1), (tech.MET2_LABEL, tech.MET2))


class ConnectivityError(Exception):
    """A layout whose nets can't be extracted."""


def connect_cell(layout, cell, stack=STACK):
    """Extract the nets of a cell and return the extractor and its layers by (layer, datatype).

    stack names the layers to connect, a subset of STACK.  Diffusion runs on under the
    gates and gate poly is not joined to it, so a gate is a net of its own and a
    transistor's source and drain come out as one net.
    """
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {layer: extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}") for layer in stack}
    for region in layers.values():
        extractor.connect(region)
    for lower, upper in JOINS:
        if lower in layers and upper in layers:
            extractor.connect(layers[lower], layers[upper])

    # Name the nets by their metal labels
    for label, metal in LABELS:
        if metal not in layers:
            continue
        texts = extractor.make_text_layer(layout.layer(*label), f"l{label[0]}_{label[1]}")
        extractor.connect(layers[metal], texts)
    extractor.extract_netlist()
    return extractor, layers


def connect_plates(layout, cell):
    """Extract the MIM plate nets of a cell and return the extractor and its capm and met3 layers.

    Via3 over capm joins a top plate to met4, and via3 off capm joins met3 to met4.  The
    nets take the names of the labels on met3 and met4.
    """
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    capm, via3, met3, met4 = (extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}")
                              for layer in (tech.CAPM, tech.VIA3, tech.MET3, tech.MET4))
    top_via, bottom_via = via3 & capm, via3 - capm
    extractor.register(top_via, "top_via")
    extractor.register(bottom_via, "bottom_via")
    for region in (capm, met3, met4, top_via, bottom_via):
        extractor.connect(region)
    for lower, upper in ((capm, top_via), (top_via, met4), (met3, bottom_via), (bottom_via, met4)):
        extractor.connect(lower, upper)

    # Name the nets by their metal labels
    for metal, label in ((met3, tech.MET3_LABEL), (met4, tech.MET4_LABEL)):
        extractor.connect(metal, extractor.make_text_layer(layout.layer(*label), f"l{label[0]}_{label[1]}"))
    extractor.extract_netlist()
    return extractor, capm, met3


def read_layout(path, error=ConnectivityError):
    """Read a GDS into a klayout.db layout, or raise the given error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as found:
        raise error(f"{path}: can't read the layout: {found}") from None
    return layout


def extract_nets(gds, cell_name):
    """Return the nets of a cell from tap and poly to met2, as {net name: number of shapes}.

    A net without a metal label is named by KLayout ($1, $2 ...).
    """
    path = Path(gds)
    layout = read_layout(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ConnectivityError(f"{path}: no cell named {cell_name}")
    extractor, layers = connect_cell(layout, cell)

    # Count the shapes of each net
    circuit = extractor.netlist().circuit_by_name(cell_name)
    nets = {}
    for net in circuit.each_net():
        count = sum(1 for region in layers.values() for _ in extractor.shapes_of_net(net, region, True).each())
        if count:
            nets[net.expanded_name()] = count
    return nets
