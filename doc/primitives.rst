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
     - 0.5 to 100 um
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
     - 0.5 to 100 um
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
     - 0.5 to 100 um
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

Layout check
------------

``gusla check`` reads GDS files and reports every transistor that is not
enclosed by a closed tap ring of its body type, and every pair or mirror row
whose outermost gate at either end is not a dummy.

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

The check looks only at tap geometry and the row ends. It does not check a
ring's contacts or its link to B, the pfet's n-well, or a dummy in the middle
of a row. Those are left to signoff's DRC and LVS.

Two faults in ``signoff/primitives.toml`` damage a built GDS and require
``gusla check`` to fail on it. ``guard_ring_deleted`` runs
``tests/faults/delete_guard_ring.py`` on the input pair
``pfet_pair_w7_l4_f4_d1``, and ``dummy_deleted`` runs
``tests/faults/delete_end_dummy.py`` on the load mirror
``nfet_mirror_w4_l2_r1to1_d1``.

Benches
-------

Signoff runs ``benches/diffpair.sp`` and ``benches/mirror.sp`` on the extracted
cells at tt, ss_hot and ff_cold. ``benches/make_decks.py`` types both decks out
from the sweep.

The pair bench holds both gates at one voltage, |VGS| of 1.2 V, and both drains
at half the supply, with source and body at the rail. It prints
``imbalance_pct``, the magnitude of the difference of the two drain currents as
a percentage of their mean. The mirror bench feeds the input 0.5 uA (nfet) or
0.25 uA (pfet) for each square of the input's W/L, which keeps every size in
moderate inversion, and holds the output at the input's voltage through a
voltage-controlled source. It prints ``ratio_error_pct``, the magnitude of the
output current's error against n/m times the input current.

Each bench was run once on a test-only model whose answer is known by hand, in
``tests/test_benches.py``. A pair model of 2 fingers against 3 prints 40 %, and
a 1:4 mirror model drawn 1:3 prints 25 %.

The worst figures of ``signoff run signoff/primitives.toml`` at commit ebbc524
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

The extracted fingers of a row are alike, so what is left is small. The worst
mirror figure is at 125 C, where the junction leakage of the input's extra
diffusion is largest. That cause is inferred from where the figure appears and
was not simulated apart.
