Primitives
==========

Each primitive is a frozen dataclass. You create it with its fields, and it
checks them at once. Its one description writes the SPICE subcircuit, the GDS
and the LEF, so the three views of a cell always agree. The cell name comes
from the fields, and equal fields give the same name and the same GDS bytes.

.. code-block:: python

   from gusla.primitives.mos import Mos

   mirror_leg = Mos("nfet", w=2, l=3, fingers=4)
   mirror_leg.write("build")      # build/spice, build/gds and build/lef

Sizes are in um, on the 5 nm grid. A size that the kit or the drawing does
not allow raises ``ValueError`` naming the field, its value and the allowed
range, before anything is written.

Gate lengths stop at 20.2 um for every primitive built on MOS rows, because
the kit's continuous models, which signoff and the gm/ID tables load, end
their last bin of ``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` there. ngspice
finds no model for a longer device and stops with "could not find a valid
modelname", so a cell that it could not simulate is refused when you create
it. The library draws and simulates every length from 0.5 to 20.2 um. Where
you need a weaker device, put several in series, as the op-amp's start-up
pull-up does with five 20 um pieces.

MOS finger device
-----------------

``Mos`` draws a ``sky130_fd_pr__nfet_g5v0d10v5`` or
``sky130_fd_pr__pfet_g5v0d10v5`` of parallel fingers in its guard ring.

.. list-table::
   :header-rows: 1

   * - Field
     - Allowed
   * - type
     - nfet or pfet
   * - w, finger width
     - 0.42 to 100 um
   * - l, gate length
     - 0.5 to 20.2 um, where the kit's models end
   * - fingers
     - 1 to 64

The fingers sit on one diffusion row and share source and drain diffusion,
starting and ending with a source. Each source and drain column is contacted
on li1 and met1. The gates are joined by a poly strap above the row, which is
contacted under an li1 bar.

.. list-table::
   :header-rows: 1

   * - Port
     - Where, on met1
   * - D
     - bus above the gate strap, joining every drain column
   * - G
     - pad at the right end of the gate strap's li1 bar
   * - S
     - bus below the row, joining every source column
   * - B
     - the guard ring

The nfet sits in a ring of p+ tap, the pfet in an n-well with a ring of n+
tap. Everything sits inside hvi, and the nfet's diffusion is covered by
hvntm. The ring's met1 is closed, so you reach D, G and S from met2 above the
ring.

The ring must lie within the latch-up distance of every point of the
diffusion. Magic measures that distance from the tap contacts. In
``signoff run --only drc`` on a trial sweep of 64-finger rows at l 0.5 um,
its check failed rows 28 um wide and passed rows of 27.5 um, of both types.
Gusla therefore refuses a device whose diffusion centre lies more than 14 um
from the ring. The sweep's ``pfet_w27p25_l10_f4`` sits at that limit and is
checked in every CI run. For a wider device, use more fingers of a smaller w.

The subcircuit has one kit device for each finger, with drain and source
swapped on every other finger as drawn. It carries no ``m=``.

Guard ring
----------

``GuardRing`` draws a closed ring of tap around a clear inner area.

.. list-table::
   :header-rows: 1

   * - Field
     - Allowed
   * - type
     - ptap or ntap
   * - inner_width, inner_height
     - 1 to 500 um

The ring is 0.41 um wide, one row of contacts with the tap's contact
enclosure on both sides, with li1 and met1 over the whole ring. The ntap ring
sits in an n-well that covers the ring and its inside. Its one port is B, on
the ring's met1.

A lone ring holds no device, and the sign-off's LVS refuses such a cell. The
ring test in ``tests/test_guardring.py`` stands in. It extracts the ring's tap,
contacts, li1 and met1 with KLayout and requires one net that carries the
label B. The row ``primitives:lvs:*tap_ring_*`` in ``signoff/pending`` says
so. The ring inside every ``Mos`` cell is checked by LVS as that cell's B.

Differential pair
-----------------

``DiffPair`` draws two matched transistors, A on G1 and D1 and B on G2 and D2,
in common centroid on one diffusion row.

.. code-block:: python

   from gusla.primitives.diffpair import DiffPair

   input_pair = DiffPair("pfet", w=7, l=4, fingers=4)
   input_pair.write("build")

.. list-table::
   :header-rows: 1

   * - Field
     - Allowed
   * - type
     - nfet or pfet
   * - w, finger width
     - 0.42 to 100 um
   * - l, gate length
     - 0.5 to 20.2 um, where the kit's models end
   * - fingers, a side
     - even, 2 to 16
   * - dummies, at each end
     - 1 to 4

The fingers run ABBA, repeated for more fingers, so 4 fingers a side run
ABBAABBA. Neighbouring fingers share a diffusion column. The columns run D1, S,
D2, S and so on, so the row starts and ends on D1. The dummies stand beyond
both end columns and carry D1 on both sides, with their gates tied to the
ring. In the netlist each dummy is a kit device from D1 to D1 with its gate on
B, as drawn.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - D1
     - met1 bus at the top of the cell
   * - D2
     - met2 bus below the D1 bus
   * - G1
     - met1 pad at the right end of the poly strap above the row
   * - G2
     - met1 pad at the left end of the poly strap below the row
   * - S
     - met1 bus below the row
   * - B
     - the guard ring

D1 carries the dummies and both end columns, so it has about twice the
diffusion and overlap capacitance of D2. In a 5-transistor first stage you
put D1 on the mirror's diode side, where capacitance costs the least phase.

Current mirror
--------------

``Mirror`` draws an input device on DIN and an output device on DOUT with one
gate, tied to DIN, and one source S.

.. code-block:: python

   from gusla.primitives.mirror import Mirror

   load = Mirror("nfet", w=4, l=2, ratio=(1, 1))
   load.write("build")

.. list-table::
   :header-rows: 1

   * - Field
     - Allowed
   * - type
     - nfet or pfet
   * - w, finger width
     - 0.42 to 100 um
   * - l, gate length
     - 0.5 to 20.2 um, where the kit's models end
   * - ratio, m:n in unit fingers
     - whole numbers 1 to 8 each
   * - dummies, at each end
     - 1 to 4

The row holds the ratio twice. Its left half has m input and n output fingers,
and its right half is the mirror image of the left, so both devices share one
centroid. The input therefore has 2m fingers and the output 2n, and the output
current is n/m times the input current. A row whose halves both hold an odd
count would have no common centroid on shared columns, so the doubling is
what lets every ratio be drawn. The finger order of a 1:4 mirror is OOOOIIOOOO
and of a 2:3 mirror OOIIOOIIOO, between the dummies. In the sweep file you
write the ratio as an array, ``ratio = [1, 4]``.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - DIN
     - met1 bus at the top of the cell, joined to the gate pad at the right
   * - DOUT
     - met2 bus below the DIN bus
   * - S
     - met1 bus below the row
   * - B
     - the guard ring

Matched rows
------------

Both primitives are drawn by one row builder in ``gusla/primitives/row.py``.
Each finger has the cell's w and l, and the dummies have the same size. The
dummies' diffusion takes the net of the end column beside them, so a dummy's
source and drain are one net and it carries no current. Their gates are joined
on a short poly strap and tied on li1 straight to the ring, so they sit at the
body voltage and stay off.

The ring is placed as for ``Mos``, clear of every layer of the row. Gusla
refuses a pair or mirror whose diffusion lies more than 14 um from the ring's
inner edge, measured across the row and along it.

A deleted ring, or a row whose end gate is not a dummy, is found by ``gusla
check``, described below.

Resistor array
--------------

``ResistorArray`` draws one or two resistors of ``sky130_fd_pr__res_high_po``
units in one row of equal strips, with dummy strips at both ends and a ptap
guard ring around.

.. code-block:: python

   from gusla.primitives.resistor import ResistorArray

   shared = ResistorArray(w=1.41, l=10, resistors=(("RZ", 4), ("RB", 20)))
   shared.write("build")

.. list-table::
   :header-rows: 1

   * - Field
     - Allowed
   * - w, strip width
     - the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 um
   * - l, body length
     - 0.51 to 100 um
   * - resistors, (name, units) pairs
     - one or two, names of upper-case letters used once, 1 to 64 units in all
   * - dummies, at each end
     - 1 to 4

l is the length of the poly resistor marker from contact to contact, which is
the length that Magic extracts and the model reads. The kit allows 0.5 um, but
Magic takes 0.08 um at each end as contact head and refuses the 0.34 um that
is left, so Gusla starts at 0.51 um. Each head is one row of 0.19 x 2.0 um
contact slots under li1, mcon and a met1 pad. The strips stand on a pitch of
w + 0.48 um under one rpm, one npc and the ring's p+ implant.

Each resistor's units are joined in series on met1 from its port 1 to its
port 2, alternating top and bottom ends. Neighbouring strips of one resistor
are joined by a bridge across their heads. A join that jumps over the other
resistor's strips runs on a met1 track beyond the heads, the first resistor's
jumps at the bottom and the second's at the top, so no two joins cross. Every
inner net is labelled ``NAME_k`` on its met1, counting units from port 1, so a
bench can probe it in the extracted netlist.

Two resistors stand in a mirror-symmetric order, so they share one centroid.
The order must also let every run of one resistor's strips, except its first
and last, hold an even count, or the joins would cross. Two even counts are
spread in pairs through each half, so 4 + 20 runs RB x 6, RZ RZ, RB x 8,
RZ RZ, RB x 6. One odd count stands as a single run at the centre, so 1 + 4
runs B B A B B. Two odd counts have no such order and are refused.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - NAME1, NAME2 of each resistor
     - met1 pads on the end heads of its chain
   * - B
     - the guard ring, which is also every strip's body

The dummies are strips of the same w and l with both heads tied on li1 to the
ring's sides. In the netlist each is a kit device with all three terminals on
B. The ring's met1 is closed, so you reach the ports from met2 above it.

MIM capacitor array
-------------------

``MimArray`` draws ``sky130_fd_pr__cap_mim_m3_1`` units of one size in rows
and columns on one pitch, shared out to one or two capacitors.

.. code-block:: python

   from gusla.primitives.mim import MimArray

   miller = MimArray(w=10, l=10, rows=2, columns=2)
   matched = MimArray(w=10, l=10, rows=2, columns=4, capacitors=(("A", 4), ("B", 4)), ring=True)
   matched.write("build")

.. list-table::
   :header-rows: 1

   * - Field
     - Allowed
   * - w, l, unit size
     - 2 to 30 um, the kit's capacitor limits
   * - rows, columns, active units
     - 1 to 8 each
   * - capacitors, (name, units) pairs
     - one or two, names of upper-case letters used once, each a whole number
       of columns, adding up to rows x columns. Left out, one capacitor C
       holds every unit
   * - ring
     - true draws a ring of dummy units around the active ones. Two
       capacitors make a matched array, which needs it

Each unit is a capm of w x l on a met3 bottom plate, with a via3 array under a
met4 top plate. The units stand 1.48 um apart both ways, the met3 enclosure of
capm on both sides and the 1.2 um between bottom plates. Each column holds one
capacitor. Its units share one met3 strip, and their met4 plates are joined up
the column by 0.5 um necks, which keeps the top plate's overlap of the bottom
plate small.

Two capacitors take their columns in a mirror-symmetric order, so both have
their centroid at the array's centre. Equal shares run ABBA, and an odd
number of columns stands in the middle, as in BAB. Two odd numbers of columns
are refused. The first capacitor's top plate leaves on a met4 bus at the top
edge and its bottom plate on a met3 bus at the bottom edge, and the second's
the other way round, so no wire crosses another on its own layer.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - NAME_TOP of each capacitor
     - met4 bus at the edge where its top plate leaves
   * - NAME_BOTTOM of each capacitor
     - met3 bus at the other edge

In the ring every dummy has its capm tied to the met3 under it, so it is a
shorted device on one net. The dummy at a column's top-plate end stands on a
met3 island of its own, tied to the column's top plate, which runs straight
through it to the bus. The dummy at the other end stands on the column's strip
and has no met4 plate. The side columns of dummies are tied to the bottom
plate of the capacitor that does not hold the outer columns. In the netlist
each dummy is a kit device with both plates on its net.

Layout check
------------

``gusla check`` reads GDS files and reports every transistor that is not
enclosed by a closed tap ring of its body type, every pair, mirror or resistor
row whose outermost gate or strip at either end is not a dummy, and every
matched MIM array whose ring of dummy units has a gap.

.. code-block:: console

   $ .venv/bin/gusla check build/gds/*.gds
   build/gds/pfet_pair_w7_l4_f4_d1.gds: pfet_pair_w7_l4_f4_d1: pass, 10 gates in closed rings, 1 dummy at each end
   ...
   gusla check: pass: 0 findings and 0 errors in 0 of 46 files, 0.2 s

It knows a cell's kind from its name, as Gusla writes it. A gate is poly over
diffusion, an nfet under nsdm and a pfet under psdm. A ring is tap under its
implant, psdm for ptap and nsdm for ntap, merged into one polygon with a hole.
A cut of any width across the tap, even one 5 nm grid step, leaves no hole, so
the ring counts as open. Each gate and its diffusion must lie inside the hole
of a ring of its body type.

In a pair or mirror a gate is a dummy if its poly is wired through contacts
and metal, but not through diffusion, to tap of the body type or to a metal
label B. Each end of the row must start with as many dummies as the name's
``dN`` gives.

In a resistor array a strip is poly under the poly resistor marker. Every
strip must lie inside a closed ptap ring, and a strip is a dummy if its poly
is wired to the ring's tap or to a label B. The row's ends are counted as for
a pair.

In a MIM array whose name ends in ``_ring``, a unit is a dummy if its capm is
wired to the met3 under it, through via3 and met4. The check places every
unit on the grid of the units' centres and requires a dummy at every place of
the outer rows and columns. A deleted dummy leaves an empty place, which it
reports. An array without the ring in its name needs no dummies.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every cell passes
   * - 1
     - at least one finding, one line each with the file, the cell and the
       place in um
   * - 2
     - a missing or unreadable file, or a cell that it cannot classify,
       on stderr

The check looks only at tap geometry, the row ends and the MIM ring. It does
not check a ring's contacts or its link to B, the pfet's n-well, a dummy in the
middle of a row, or which net a MIM dummy is tied to. Those are left to
signoff's DRC and LVS.

Four faults in ``signoff/primitives.toml`` damage a built GDS and require
``gusla check`` to fail on it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Script in tests/faults
     - Cell
   * - guard_ring_deleted
     - delete_guard_ring.py, the tap ring
     - the input pair ``pfet_pair_w7_l4_f4_d1``
   * - dummy_deleted
     - delete_end_dummy.py, the left end gate
     - the load mirror ``nfet_mirror_w4_l2_r1to1_d1``
   * - end_strip_deleted
     - delete_end_strip.py, the left end strip
     - the shared resistor array ``res_w1p41_l10_rz4_rb20_d1``
   * - ring_dummy_deleted
     - delete_ring_unit.py, the lower left unit
     - the matched MIM array ``mim_w10_l10_2x4_a4_b4_ring``

Benches
-------

Signoff runs ``benches/diffpair.sp``, ``benches/mirror.sp``, ``benches/mim.sp``
and ``benches/resarray.sp`` on the extracted cells at tt, ss_hot and ff_cold.
``benches/make_decks.py`` types every deck out from the sweep.

The pair bench holds both gates at one voltage, |VGS| of 1.2 V, and both drains
at half the supply, with source and body at the rail. It prints
``imbalance_pct``, the magnitude of the difference of the two drain currents as
a percentage of their mean. The mirror bench feeds the input 0.5 uA (nfet) or
0.25 uA (pfet) for each square of the input's W/L, which keeps every size in
moderate inversion, and holds the output at the input's voltage through a
voltage-controlled source. It prints ``ratio_error_pct``, the magnitude of the
output current's error against n/m times the input current.

The MIM bench drives one capacitor's top plate with 1 V AC at 1 MHz, holds
its bottom plate at 0 V through an ammeter and every other port at 0 V, and
reads C = \|I\|/(2 pi f). It compares each capacitor with its unit count
times the 1 x 1 array of the same unit size, so the sweep must hold that
array, or the generator stops. It prints ``ratio_error_pct`` once for each
array, for its worse capacitor, and echoes each capacitor's value in fF. The
resistor array bench forces 10 uA through every resistor from port 1 to port 2,
with port 2 and the ring at 0 V. It reads one unit as the drop across the
first unit of the array's first resistor, probed at the inner net that the
layout labels, and prints ``ratio_error_pct`` once for each array, for its
worse resistor. It echoes the unit's resistance in Ohm.

Each bench was run once on a test-only model whose answer is known by hand, in
``tests/test_benches.py``. A pair model of 2 fingers against 3 prints 40 %, a
1:4 mirror model drawn 1:3 prints 25 %, a 2 x 2 MIM array with one unit's top
plate open prints 25 %, and 4 resistor units with the third shorted print
25 %. The same file checks the unit values that the benches echo against a
hand calculation from the kit's parameters. A 10 x 10 um unit is
sw_cap_mim_ca x (w + sw_cap_mim_dw) x (l + sw_cap_mim_dw), 2 fF/um2 x 10.15 um
x 10.15 um = 206.05 fF. A res_high_po unit of w 1.41 um and l 10 um is the head,
345.8 Ohm um divided by w + 0.156 um, plus the body, 325 Ohm a square times
(l + 0.247 um)/w, which is 2581.0 Ohm at 27 C. Those tests run the benches on
the kit's devices, not on extracted cells.

The worst figures of ``signoff run signoff/primitives.toml`` at commit 14d26f4
were these.

.. list-table::
   :header-rows: 1

   * - Row, limit
     - tt
     - ss_hot
     - ff_cold
   * - pair_balance, 0.5 %
     - 0.00027 % (pfet_pair_w7_l4_f2_d1)
     - 0.00048 % (nfet_pair_w4_l2_f2_d1)
     - 0.00048 % (pfet_pair_w7_l4_f2_d1)
   * - mirror_ratio, 1 %
     - 0.00042 % (pfet_mirror_w2_l1_r1to1_d1)
     - 0.0074 % (nfet_mirror_w4_l2_r1to1_d1)
     - 0.00045 % (pfet_mirror_w2_l1_r1to1_d1)
   * - mim_ratio, 2 %
     - 0.038 % (mim_w10_l10_2x4_a4_b4_ring)
     - 0.034 % (mim_w10_l10_2x4_a4_b4_ring)
     - 0.043 % (mim_w10_l10_2x4_a4_b4_ring)
   * - res_ratio, 1 %
     - 3.3e-11 % (res_w2p85_l20_r24_d1)
     - 2.3e-11 % (res_w2p85_l20_r24_d1)
     - 2.8e-11 % (res_w2p85_l20_r24_d1)

The extracted fingers of a row are alike, so what is left is small. The worst
mirror figure is at 125 C, where the junction leakage of the input's extra
diffusion is largest. That cause is inferred from where the figure appears and
was not simulated apart.

The same run echoed the units of the extracted cells at tt. The 10 x 10 um
1 x 1 array read 215.92 fF, 4.8 % above the 206.05 fF of the kit's device alone,
and the 20 x 20 um one 848.36 fF against 812.05 fF. The difference is wiring
between the plates that Magic extracts, chiefly the met4 top plate over the
met3 bottom plate. Every unit carries its share, so the ratios stay small. The
resistor unit of w 1.41 um and l 10 um read 2580.96 Ohm, the hand value. The
extraction gives wires capacitance and no resistance, so the resistor ratios
compare identical kit devices and come out near zero. The bench does not see
the met1 joins. By hand, the longest join of the op-amp's array, RZ's jump over
8 RB strips, is a track of about 46 squares of met1 at 0.125 Ohm a square,
6 Ohm against RZ's 10.3 kOhm, or 0.06 %.
