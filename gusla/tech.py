# SKY130A layers and rules

import math

# Layers as (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
RPM = (86, 20)
POLY_RESISTOR = (66, 13)

# Devices of the kit
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MOS_DEVICES = {"nfet": NFET, "pfet": PFET}

# Database unit and drawing grid (um)
DBU = 0.001
GRID = 0.005

# Design rules in um, named as in the SKY130 periphery rules
RULES = {
    "hvdifftap.15b": 0.37,  # n+ diff to p+ tap inside hvi
    "hvdifftap.19": 0.33,   # hv nwell enclosure of n+ tap
    "hvdifftap.22": 0.18,   # hvi enclosure of diff or tap
    "hvpoly.13": 0.50,      # gate length inside hvi
    "poly.8": 0.13,         # poly extension beyond diff
    "hv.poly.2": 0.30,      # thick-oxide field poly to diff
    "hv.poly.6a": 0.16,     # poly extension beyond a thick-oxide gate
    "licon.1": 0.17,        # contact size
    "licon.2": 0.17,        # contact spacing
    "licon.5c": 0.06,       # diff enclosure of contact on two opposite sides
    "licon.7": 0.12,        # tap enclosure of contact on two opposite sides
    "licon.8": 0.05,        # poly enclosure of contact
    "licon.8a": 0.08,       # poly enclosure of contact on two opposite sides
    "licon.11": 0.055,      # diff contact to gate
    "licon.15": 0.10,       # npc enclosure of poly contact
    "nsd.5a": 0.125,        # implant enclosure of diff or tap
    "li.3": 0.17,           # li1 spacing
    "li.5": 0.08,           # li1 enclosure of contact on two opposite sides
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon on two opposite sides
    "poly.2": 0.21,         # poly spacing
    "npc.2": 0.27,          # npc spacing
    "via.1a": 0.15,         # via size
    "via.2": 0.17,          # via spacing
    "via.5a": 0.085,        # met1 enclosure of via on two adjacent sides
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.5": 0.085,          # met2 enclosure of via on two adjacent sides
    "hvntm.3": 0.185,       # hvntm enclosure of n+ diff inside hvi
    "hvntm.6a": 0.185,      # hvntm to p+ tap
    "via2.1a": 0.20,        # via2 size
    "via2.2": 0.20,         # via2 spacing
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.5": 0.085,        # met3 enclosure of via2 on two adjacent sides
    "m3.1": 0.30,           # met3 width
    "m3.2": 0.30,           # met3 spacing
    "m3.4": 0.065,          # met3 enclosure of via2
    "via3.1": 0.20,         # via3 size
    "via3.2": 0.20,         # via3 spacing
    "via3.4": 0.06,         # met3 enclosure of via3
    "via3.5": 0.09,         # met3 enclosure of via3 on two adjacent sides
    "m4.1": 0.30,           # met4 width
    "m4.2": 0.30,           # met4 spacing
    "m4.3": 0.065,          # met4 enclosure of via3
    "capm.1": 1.00,         # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.2b": 1.20,        # spacing of bottom plates
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm to via3 outside it
    "capm.11": 0.50,        # capm to met3 that does not hold it
    "rpm.1a": 1.27,         # rpm width
    "rpm.2": 0.84,          # rpm spacing
    "rpm.3": 0.20,          # rpm enclosure of a precision resistor
    "rpm.4": 0.11,          # psdm enclosure of a precision resistor
    "rpm.5": 0.095,         # npc enclosure of a precision resistor
    "poly.9": 0.48,         # poly resistor to poly, diff or tap
    "licon.1b": 0.19,       # width of a slotted contact on a precision resistor
    "licon.1c": 2.00,       # length of a slotted contact on a precision resistor
    "licon.2c": 0.51,       # spacing of slotted contacts side by side
}

# Device limits of the kit's g5v0d10v5 models (um)
MOS_MIN_W = 0.42
MOS_MAX_W = 100.0
MOS_MIN_L = RULES["hvpoly.13"]

# Stop where the models end: the last nhv_model and phv_model bins of the kit's
# libs.tech/combined/continuous/models_fet.spice have lmax = 20.2 um, and ngspice finds no
# model for a longer device
MOS_MAX_L = 20.2
MOS_MAX_FINGERS = 64


def rule(name):
    """Return one design rule value in um."""
    return RULES[name]


def snap(value):
    """Round a coordinate in um to the drawing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    """Round a coordinate in um up to the drawing grid."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def snap_down(value):
    """Round a coordinate in um down to the drawing grid."""
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)
