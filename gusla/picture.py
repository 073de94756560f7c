# Layout pictures

import os
from pathlib import Path

import klayout.lay as klayout_view

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def layer_properties():
    """Return the kit's KLayout layer properties, which give the usual colours."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such layer properties file")
    return path


def write_picture(gds, png, width=1000, height=800):
    """Draw a PNG of a layout's top cell with every layer shown."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    view = klayout_view.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png)
