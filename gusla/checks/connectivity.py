# Net extraction of drawn cells

from pathlib import Path

import klayout.db as kdb

from gusla import tech

# Connect the layers from tap and diffusion up to met1
STACK = (tech.TAP, tech.DIFF, tech.LICON, tech.LI1, tech.MCON, tech.MET1)
JOINS = ((tech.TAP, tech.LICON), (tech.DIFF, tech.LICON), (tech.LICON, tech.LI1),
         (tech.LI1, tech.MCON), (tech.MCON, tech.MET1))


class ConnectivityError(Exception):
    """A layout whose nets can't be extracted."""


def extract_nets(gds, cell_name):
    """Return the nets of a cell from tap to met1, as {net name: number of shapes}.

    A net without a met1 label is named by KLayout ($1, $2 ...).  Diffusion runs on under
    the gates, so a transistor's source and drain come out as one net.
    """
    path = Path(gds)
    if not path.is_file():
        raise ConnectivityError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ConnectivityError(f"{path}: can't read the layout: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ConnectivityError(f"{path}: no cell named {cell_name}")

    # Build the connectivity of the stack
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {layer: extractor.make_layer(layout.layer(*layer), f"l{layer[0]}_{layer[1]}") for layer in STACK}
    labels = extractor.make_text_layer(layout.layer(*tech.MET1_LABEL), "met1_label")
    for region in layers.values():
        extractor.connect(region)
    for lower, upper in JOINS:
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[tech.MET1], labels)
    extractor.extract_netlist()

    # Count the shapes of each net
    circuit = extractor.netlist().circuit_by_name(cell_name)
    nets = {}
    for net in circuit.each_net():
        count = sum(1 for region in layers.values() for _ in extractor.shapes_of_net(net, region, True).each())
        if count:
            nets[net.expanded_name()] = count
    return nets
