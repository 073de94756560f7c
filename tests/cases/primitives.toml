# Primitive sweep
# Every cell here is built by `gusla build` and checked by `signoff run signoff/primitives.toml`.
# Sizes are in um.  Each MOS type runs at the smallest legal w and l, at L 1 and 3 um,
# at 1, 2, 5 and 8 fingers, wide at w 5 and 10 um, and at one of the largest sizes that
# the latch-up reach of its ring allows.  Rings are the smallest, a middle and a large
# inner size of each type.  Pairs and mirrors follow the rings, then the resistor arrays
# and the MIM arrays.

[[mos]]
type = "nfet"
w = 0.42
l = 0.5
fingers = 1

[[mos]]
type = "nfet"
w = 0.42
l = 0.5
fingers = 2

[[mos]]
type = "nfet"
w = 0.42
l = 0.5
fingers = 5

[[mos]]
type = "nfet"
w = 0.42
l = 0.5
fingers = 8

[[mos]]
type = "nfet"
w = 1
l = 1
fingers = 1

[[mos]]
type = "nfet"
w = 1
l = 1
fingers = 2

[[mos]]
type = "nfet"
w = 2
l = 3
fingers = 5

[[mos]]
type = "nfet"
w = 2
l = 3
fingers = 8

[[mos]]
type = "nfet"
w = 5
l = 1
fingers = 8

[[mos]]
type = "nfet"
w = 10
l = 3
fingers = 1

[[mos]]
type = "nfet"
w = 100
l = 0.5
fingers = 2

[[mos]]
type = "pfet"
w = 0.42
l = 0.5
fingers = 1

[[mos]]
type = "pfet"
w = 0.42
l = 0.5
fingers = 2

[[mos]]
type = "pfet"
w = 0.42
l = 0.5
fingers = 5

[[mos]]
type = "pfet"
w = 0.42
l = 0.5
fingers = 8

[[mos]]
type = "pfet"
w = 1
l = 1
fingers = 1

[[mos]]
type = "pfet"
w = 1
l = 1
fingers = 2

[[mos]]
type = "pfet"
w = 2
l = 3
fingers = 5

[[mos]]
type = "pfet"
w = 2
l = 3
fingers = 8

[[mos]]
type = "pfet"
w = 5
l = 1
fingers = 8

[[mos]]
type = "pfet"
w = 10
l = 3
fingers = 1

[[mos]]
type = "pfet"
w = 27.25
l = 10
fingers = 4

[[guard_ring]]
type = "ptap"
inner_width = 1
inner_height = 1

[[guard_ring]]
type = "ptap"
inner_width = 5
inner_height = 3

[[guard_ring]]
type = "ptap"
inner_width = 20
inner_height = 10

[[guard_ring]]
type = "ntap"
inner_width = 1
inner_height = 1

[[guard_ring]]
type = "ntap"
inner_width = 5
inner_height = 3

[[guard_ring]]
type = "ntap"
inner_width = 20
inner_height = 10

# Differential pairs of both types at a small and a large size, at 2 and 4 fingers a side,
# the smallest legal pair, and the largest that the ring's latch-up reach allows at L 1 um.
# pfet_pair_w7_l4_f4 is the op-amp's input pair size, 112 um2 of gate a side.

[[diffpair]]
type = "nfet"
w = 0.42
l = 0.5
fingers = 2

[[diffpair]]
type = "nfet"
w = 1
l = 1
fingers = 2

[[diffpair]]
type = "nfet"
w = 1
l = 1
fingers = 4

[[diffpair]]
type = "nfet"
w = 4
l = 2
fingers = 2

[[diffpair]]
type = "nfet"
w = 4
l = 2
fingers = 4
dummies = 2

[[diffpair]]
type = "pfet"
w = 1
l = 1
fingers = 2

[[diffpair]]
type = "pfet"
w = 1
l = 1
fingers = 4

[[diffpair]]
type = "pfet"
w = 7
l = 4
fingers = 2

[[diffpair]]
type = "pfet"
w = 7
l = 4
fingers = 4

[[diffpair]]
type = "pfet"
w = 24.85
l = 1
fingers = 16

# Mirrors at ratios 1:1, 1:2, 1:4 and 2:3 of both types, the smallest legal mirror and the
# largest that the ring's latch-up reach allows at L 1 um.
# nfet_mirror_w4_l2_r1to1 is the op-amp's first-stage load size at L 2 um.

[[mirror]]
type = "nfet"
w = 0.42
l = 0.5
ratio = [1, 1]

[[mirror]]
type = "nfet"
w = 4
l = 2
ratio = [1, 1]

[[mirror]]
type = "nfet"
w = 1
l = 1
ratio = [1, 2]

[[mirror]]
type = "nfet"
w = 2
l = 1
ratio = [1, 4]

[[mirror]]
type = "nfet"
w = 1
l = 3
ratio = [2, 3]
dummies = 2

[[mirror]]
type = "pfet"
w = 2
l = 1
ratio = [1, 1]

[[mirror]]
type = "pfet"
w = 1
l = 1
ratio = [1, 2]

[[mirror]]
type = "pfet"
w = 2
l = 3
ratio = [1, 4]

[[mirror]]
type = "pfet"
w = 1
l = 1
ratio = [2, 3]

[[mirror]]
type = "nfet"
w = 24.85
l = 1
ratio = [8, 8]

# Resistor arrays of one and two resistors, at every kit width, from 2 to 24 units
[[resistor_array]]
w = 1.41
l = 10
resistors = [["R", 2]]

[[resistor_array]]
w = 0.35
l = 0.51
resistors = [["R", 6]]
dummies = 2

[[resistor_array]]
w = 0.69
l = 5
resistors = [["R", 12]]

[[resistor_array]]
w = 2.85
l = 20
resistors = [["R", 24]]

[[resistor_array]]
w = 5.73
l = 100
resistors = [["R", 2]]

[[resistor_array]]
w = 0.69
l = 10
resistors = [["A", 2], ["B", 4]]

[[resistor_array]]
w = 1.41
l = 5
resistors = [["A", 4], ["B", 8]]

[[resistor_array]]
w = 1.41
l = 10
resistors = [["RZ", 4], ["RB", 20]]

[[resistor_array]]
w = 0.35
l = 10
resistors = [["A", 8], ["B", 16]]

[[resistor_array]]
w = 0.69
l = 2
resistors = [["A", 1], ["B", 4]]

# MIM arrays of 1 x 1 to 4 x 4 units of 10 and 20 um, and the matched array of two capacitors
[[mim_array]]
w = 10
l = 10
rows = 1
columns = 1

[[mim_array]]
w = 10
l = 10
rows = 2
columns = 2

[[mim_array]]
w = 10
l = 10
rows = 3
columns = 3

[[mim_array]]
w = 10
l = 10
rows = 4
columns = 4

[[mim_array]]
w = 20
l = 20
rows = 1
columns = 1

[[mim_array]]
w = 20
l = 20
rows = 2
columns = 2

[[mim_array]]
w = 20
l = 20
rows = 3
columns = 3

[[mim_array]]
w = 20
l = 20
rows = 4
columns = 4

[[mim_array]]
w = 10
l = 10
rows = 2
columns = 4
capacitors = [["A", 4], ["B", 4]]
ring = true
