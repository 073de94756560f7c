# Shared test fixtures

from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "tests" / "cases" / "primitives.toml"


def read_layout(data):
    """Read GDS bytes into a klayout.db layout."""
    import tempfile
    with tempfile.NamedTemporaryFile(suffix=".gds") as handle:
        handle.write(data)
        handle.flush()
        layout = kdb.Layout()
        layout.read(handle.name)
    return layout


def region(layout, layer):
    """Return the merged region of one layer in the top cell."""
    top = layout.top_cell()
    found = kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))
    found.merge()
    return found


@pytest.fixture(scope="session")
def sweep():
    from gusla.sweep import read_sweep
    return read_sweep(SWEEP)
