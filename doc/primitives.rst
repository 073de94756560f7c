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
