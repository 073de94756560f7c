# Wiring helpers

import pytest

from gusla import route, tech
from gusla.primitive import Box, Drawing


def shapes(drawing, layer):
    return drawing.shapes.get(layer, [])


@pytest.mark.parametrize("name, least", [("met2", 0.14), ("met3", 0.30)])
def test_path_takes_the_least_width_and_refuses_5_nm_less(name, least):
    print(f"{name}: a path of {least} um and of {least - 0.005:.3f} um")
    drawing = Drawing()
    placed = route.path(drawing, name, [(0, 0), (10, 0)], least)
    assert placed == [Box(-least / 2, -least / 2, 10 + least / 2, least / 2)]
    with pytest.raises(ValueError, match=rf"{name} width 0\.\d+ um is below the least width of {least:g} um"):
        route.path(Drawing(), name, [(0, 0), (10, 0)], round(least - 0.005, 3))


def test_path_joins_a_bend_in_a_square_corner():
    drawing = Drawing()
    route.path(drawing, "met2", [(0, 0), (5, 0), (5, 3)], 0.3)
    assert shapes(drawing, tech.MET2) == [Box(-0.15, -0.15, 5.15, 0.15), Box(4.85, -0.15, 5.15, 3.15)]


@pytest.mark.parametrize("call", [
    lambda: route.path(Drawing(), "met9", [(0, 0), (1, 0)], 0.3),
    lambda: route.via_stack(Drawing(), 0, 0, "met1", "metal3"),
    lambda: route.pin(Drawing(), "OUT", "poly", Box(0, 0, 1, 1)),
])
def test_unknown_metal_is_refused_by_name(call):
    with pytest.raises(ValueError, match=r"metal '(met9|metal3|poly)' is unknown: allowed met1, met2, met3, met4"):
        call()


def test_path_refuses_a_slanted_run_and_a_lone_point():
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        route.path(Drawing(), "met2", [(0, 0), (1, 1)], 0.3)
    with pytest.raises(ValueError, match="needs two points"):
        route.path(Drawing(), "met2", [(0, 0)], 0.3)


def test_stack_from_met1_to_met3_holds_one_via_and_one_via2_with_their_enclosures():
    drawing = Drawing()
    pads = route.via_stack(drawing, 1.0, 2.0, "met1", "met3")

    # Count the cuts by hand: one via1 of 0.15 um and one via2 of 0.2 um, both at the point
    assert shapes(drawing, tech.VIA1) == [Box(0.925, 1.925, 1.075, 2.075)]
    assert shapes(drawing, tech.VIA2) == [Box(0.9, 1.9, 1.1, 2.1)]
    assert tech.VIA3 not in drawing.shapes

    # Enclose via1 by 0.085 um on met1, both cuts by 0.085 um on met2, and give met3 its area of 0.24 um2
    met1, met2, met3 = pads
    assert met1 == Box(0.84, 1.84, 1.16, 2.16)
    assert met2 == Box(0.815, 1.815, 1.185, 2.185)
    assert met3.width == pytest.approx(0.49) and met3.width * met3.height >= 0.24
    for cut, pad, enclosure in ((shapes(drawing, tech.VIA1)[0], met1, 0.085),
                                (shapes(drawing, tech.VIA1)[0], met2, 0.085),
                                (shapes(drawing, tech.VIA2)[0], met2, 0.085),
                                (shapes(drawing, tech.VIA2)[0], met3, 0.065)):
        assert cut.left - pad.left >= enclosure - 1e-9 and pad.top - cut.top >= enclosure - 1e-9


def test_stack_refuses_a_reversed_order_and_a_point_off_the_grid():
    with pytest.raises(ValueError, match="lower metal must lie below"):
        route.via_stack(Drawing(), 0, 0, "met3", "met1")
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        route.via_stack(Drawing(), 0.0025, 0, "met1", "met2")


def test_pin_labels_its_metal_and_refuses_a_narrow_box():
    drawing = Drawing()
    route.pin(drawing, "OUT", "met2", Box(0, 0, 1, 0.3))
    assert drawing.pins == [("OUT", tech.MET2, Box(0, 0, 1, 0.3))]
    with pytest.raises(ValueError, match="met3 pin INP is 0.2 um wide, below the least width of 0.3 um"):
        route.pin(Drawing(), "INP", "met3", Box(0, 0, 1, 0.2))
