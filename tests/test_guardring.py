# Guard rings

import klayout.db as kdb
import pytest

from gusla import tech
from gusla.checks.connectivity import ConnectivityError, extract_nets
from gusla.primitives.guardring import GuardRing
from gusla.primitives.mim import MimArray
from gusla.primitives.mos import Mos
from tests.conftest import read_layout, region


def rings_of(sweep):
    return [cell for cell in sweep if isinstance(cell, GuardRing)]


def test_sweep_has_three_rings_of_each_type(sweep):
    print("counting the sweep's rings")
    kinds = [ring.type for ring in rings_of(sweep)]
    assert kinds.count("ptap") == 3 and kinds.count("ntap") == 3


@pytest.mark.parametrize("layer", [tech.TAP, tech.LI1, tech.MET1])
def test_every_ring_is_one_closed_loop(sweep, layer):
    for cell in sweep:
        # Skip li1 and met1 of a ringed cell, which also carry its wiring, and the MIM arrays, which have no ring
        if layer != tech.TAP and not isinstance(cell, GuardRing) or isinstance(cell, MimArray):
            continue
        print(f"looking for one closed loop on {layer} in {cell.name}")
        polygons = list(region(read_layout(cell.gds()), layer).each())
        assert len(polygons) == 1, f"{cell.name}: {len(polygons)} pieces of {layer}"
        assert polygons[0].holes() == 1, f"{cell.name}: {polygons[0].holes()} holes in {layer}"


@pytest.mark.parametrize("fields, field", [
    (dict(type="ptap", inner_width=0.995, inner_height=2), "inner_width"),
    (dict(type="ntap", inner_width=2, inner_height=0.995), "inner_height"),
    (dict(type="ntap", inner_width=500.005, inner_height=2), "inner_width"),
    (dict(type="nokit", inner_width=2, inner_height=2), "type"),
    (dict(type="ptap", inner_width=2.001, inner_height=2), "inner_width"),
])
def test_ring_size_past_limit_is_refused(fields, field):
    print(f"refusing {fields}")
    with pytest.raises(ValueError, match=rf"^{field} = .*allowed"):
        GuardRing(**fields)


def test_ntap_ring_sits_in_its_well():
    print("checking the n-well and hvi around an ntap ring")
    ring = GuardRing("ntap", 2, 3)
    layout = read_layout(ring.gds())
    tap, well, marker = region(layout, tech.TAP), region(layout, tech.NWELL), region(layout, tech.HVI)
    assert (tap - well.sized(-330)).is_empty()
    assert (well - marker).is_empty()


def test_ring_inner_size_is_as_asked():
    print("measuring the hole of a 5 x 3 ring")
    ring = GuardRing("ptap", 5, 3)
    tap = region(read_layout(ring.gds()), tech.TAP)
    box = (kdb.Region(tap.bbox()) - tap).bbox()
    assert (box.width() / 1000, box.height() / 1000) == (5.0, 3.0)


def test_ring_is_one_labelled_net(sweep, tmp_path):
    for ring in rings_of(sweep):
        print(f"extracting the nets of {ring.name}")
        paths = ring.write(tmp_path)
        gds = next(path for path in paths if path.suffix == ".gds")
        assert extract_nets(gds, ring.name).keys() == {"B"}


def damaged_copy(ring, folder, layer):
    """Write a ring's GDS with every shape of one layer deleted."""
    layout = read_layout(ring.gds())
    layout.clear_layer(layout.layer(*layer))
    path = folder / f"{ring.name}_without_{layer[0]}_{layer[1]}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("layer", [tech.MCON, tech.LICON, tech.MET1_LABEL])
def test_broken_ring_fails_the_net_check(tmp_path, layer):
    print(f"deleting {layer} from a ring")
    ring = GuardRing("ntap", 2, 2)
    nets = extract_nets(damaged_copy(ring, tmp_path, layer), ring.name)
    assert nets.keys() != {"B"}


def test_net_check_refuses_missing_input(tmp_path):
    print("reading a missing layout, a garbled one and a wrong cell name")
    with pytest.raises(ConnectivityError, match="no such layout"):
        extract_nets(tmp_path / "absent.gds", "absent")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(ConnectivityError, match="can't read"):
        extract_nets(garbled, "garbled")
    ring = GuardRing("ptap", 1, 1)
    path = next(path for path in ring.write(tmp_path) if path.suffix == ".gds")
    with pytest.raises(ConnectivityError, match="no cell named"):
        extract_nets(path, "nokit_ring")


def test_mos_ring_type_follows_the_device():
    print("checking the ring implant of each device type")
    for kind, implant in (("nfet", tech.PSDM), ("pfet", tech.NSDM)):
        layout = read_layout(Mos(kind, 1, 1, 1).gds())
        tap = region(layout, tech.TAP)
        assert (tap - region(layout, implant)).is_empty()
