Stretch-row attempts
--------------------

The op-amp misses two stretch rows, the input noise and the offset sigma. This
section records the attempts at each on the schematic, with each attempt's
figure and what it cost in the binding rows. Every attempt is a probe. It is
a copy of the committed sizes file of commit 72827f7, edited by hand outside
the project, and it was never committed or laid out. You build a probe's
netlist with ``gusla build``, copy it into a scratch copy of the project as
``build/spice/opamp.spice`` and run the benches there on the schematic.

.. code-block:: console

   .venv/bin/gusla build --sizes PROBE/opamp_sizes.toml --build PROBE/build \
       --config PROBE/primitives.toml
   signoff sim signoff/opamp.toml supply loop step swing powerup psrr noise thd \
       --schematic --samples 0 -j 2

``gusla build`` writes the netlist before the layout, so it leaves a netlist
even when the block's floorplan refuses the sizes. The tables say which probes
the floorplan refused. The committed column of every table is the same run on
the committed sizes of commit 72827f7. None of these figures is from an
extracted layout. On the committed sizes the extraction takes 5.6 deg of phase
margin at ff_hot (section Extracted figures). By that difference, a probe
needs more than about 66 deg there on the schematic to keep the row on the
layout.

Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

You get each device's share by running again the deck that signoff leaves in
its run folder, ``spec/noise/ss_hot/run.sp``, with its control block replaced
by these lines. Run it with the start-up file that signoff writes, which sets
``ngbehavior=hsa`` for the kit. Without it the total at ss_hot reads 0.1 %
high.

.. code-block:: text

   noise v(out) vinp lin 1 1k 1k 1
   setplot noise1
   print all > contributions.txt

ngspice then prints each transistor's output noise density at 1 kHz, with its
flicker part (``.1overf``) and its channel thermal part (``.id``). The table
adds them in power by instance and divides by the gain from INP to OUT,
1.0005. The devices sum to the bench's 340.3 nV/rtHz. This is the committed
design at ss_hot, the row's worst corner, at commit 72827f7.

.. list-table::
   :header-rows: 1

   * - Devices
     - Flicker, nV/rtHz
     - Thermal, nV/rtHz
     - Total, nV/rtHz
     - Share of the power
   * - Load mirror, M3 and M4
     - 325.4
     - 21.4
     - 326.1
     - 91.8 %
   * - Floating source sink, M9
     - 49.8
     - 19.4
     - 53.5
     - 2.5 %
   * - Feed replica sink, M17
     - 49.8
     - 19.4
     - 53.4
     - 2.5 %
   * - Input pair, M1 and M2
     - 47.4
     - 24.1
     - 53.2
     - 2.4 %
   * - Feed replica diode, M16
     - 16.7
     - 11.5
     - 20.2
     - 0.4 %
   * - Feed, M8
     - 16.4
     - 11.5
     - 20.1
     - 0.3 %
   * - All other devices, largest MC1 with 6.6
     - 11.1
     - 2.9
     - 11.5
     - 0.1 %
   * - All devices
     - 337.3
     - 45.4
     - 340.3
     - 100 %

The load mirror's flicker noise is nearly all of it. Its gate noise reaches
the input times gm3/gm1, 15.1 over 46.0 uS at ss_hot, and the kit's nfet has
the larger flicker coefficient, ``noia`` 2.6e41 against the pfet's 3e40. The
floating source's sink M9 and the replica branch M16, M17 and M8 put their
current noise on G6 as the mirror does, and each is as large as the pair.
Thermal noise alone is 45.4 nV/rtHz, three times the row. The same run at tt
gives 37.5 nV/rtHz of thermal noise, of which the pair and the mirror give
26.6, near the sizing's 24 nV/rtHz (section Noise). The sizing's figure leaves
out the class-AB feed and sink.

Noise attempts
~~~~~~~~~~~~~~

Each attempt aims at the load mirror.

1. The mirror at four times its gate area and the same W/L, w 1.3 um and
   L 6 um a finger against 0.65 by 3 um. Its gate noise falls as one over the
   root of its area, and its current and gm3 stay.
2. The mirror at sixteen times its gate area and the same W/L, w 2.6 um and
   L 12 um.
3. Twice the tail current for gm1, M5 at 16 fingers against 8, with Cc's four
   units 12.8 um square against 11.03 um, 1.35 times the area, to hold the GBW
   product between its rows. The mirror keeps its size, so gm3 rises as the
   root of its current while gm1 rises more.

The input noise at 1 kHz, in nV/rtHz, from the runs named above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Committed
     - 1, mirror x4
     - 2, mirror x16
     - 3, tail x2
   * - tt
     - 338.0
     - 170.2
     - 113.6
     - 324.8
   * - tt_cold
     - 332.2
     - 166.1
     - 109.0
     - 317.5
   * - tt_hot
     - 333.1
     - 171.6
     - 118.4
     - 317.2
   * - ss_cold
     - 339.5
     - 168.7
     - 111.1
     - 323.7
   * - ss_hot
     - 340.3
     - 174.6
     - 120.3
     - 319.7
   * - ff_cold
     - 324.9
     - 164.1
     - 107.5
     - 310.8
   * - ff_hot
     - 325.6
     - 169.1
     - 117.7
     - 321.0

What each cost in the binding rows, from the same runs. A figure in bold
misses its row.

.. list-table::
   :header-rows: 1

   * - Row at its corner
     - Committed
     - 1, mirror x4
     - 2, mirror x16
     - 3, tail x2
   * - Phase margin at ff_hot, deg
     - 76.07
     - 71.01
     - 61.91
     - 83.69
   * - Phase margin at ff_cold, deg
     - 78.28
     - 73.84
     - 66.22
     - 73.13
   * - Phase margin at ss_hot, deg
     - 85.73
     - 81.30
     - 72.35
     - 85.84
   * - DC gain at ff_hot, dB
     - 78.80
     - 78.76
     - 79.15
     - **67.19**
   * - GBW at ss_hot, MHz
     - 6.16
     - 6.16
     - 6.18
     - 6.29
   * - GBW at ff_cold, MHz
     - 10.92
     - 10.90
     - 10.93
     - 11.69
   * - Rising slew at ss_cold, V/us
     - 6.21
     - 6.24
     - 6.37
     - 8.83
   * - Falling slew at ss_cold, V/us
     - 7.24
     - 7.21
     - 6.96
     - 13.23
   * - Supply current at ff_hot, uA
     - 73.5
     - 73.5
     - 73.5
     - **88.9**
   * - Low swing margin at ff_hot, V
     - 0.211
     - 0.212
     - 0.208
     - **0.405**
   * - High swing margin at ff_hot, V
     - 0.204
     - 0.204
     - 0.202
     - **0.415**
   * - Power-up, worst settling, us
     - 2.64 at ss_hot
     - 2.73 at ss_hot
     - 2.99 at ss_hot
     - **none** at tt_hot, ss_hot, ff_hot
   * - Block floorplan, ``gusla build``
     - accepted
     - refused, XM18 and XM9 overlap by 1.04 um
     - refused, XM18 and XM9 overlap by 3.73 um
     - accepted

The ``Mirror`` primitive accepts the sizes of attempts 1 and 2, and its cells
pass ``gusla check``. It is the block's first NMOS row that cannot hold the
longer mirror. Signoff's DRC was not run on those cells. In attempt 3 the output stays at 1.95 V at tt_hot against the 2.25 V
of a live gain of 30, so the power-up bench prints no settling time.

The binding rows on 40 fixed-seed mismatch samples, each at its own corner,
come from a run without ``--samples 0`` and without ``--corner``, on the
committed sizes and on attempts 1 and 2. Attempt 3 misses nominal rows
already and was not run on samples. The committed sizes of commit 72827f7
already miss three of these rows on the schematic.

.. code-block:: console

   signoff sim signoff/opamp.toml supply loop step swing powerup --schematic -j 2

.. list-table::
   :header-rows: 1

   * - Row, worst sample
     - Committed
     - 1, mirror x4
     - 2, mirror x16
   * - Phase margin at ff_hot, deg
     - 72.17
     - 67.29
     - **57.52**, 5 of 40 under 60
   * - DC gain at ff_hot, dB
     - 76.60
     - 76.64
     - 76.85
   * - GBW at ss_hot, MHz
     - 5.56
     - 5.59
     - 5.62
   * - GBW at ff_cold, MHz
     - 12.43
     - 12.42
     - 12.47
   * - Rising slew at ss_cold, V/us
     - **4.58**, 6 of 40 under 5
     - **4.71**, 6 of 40
     - **4.88**, 4 of 40
   * - Falling slew at ss_cold, V/us
     - 5.65
     - 5.63
     - 5.47
   * - Low swing margin at ff_hot, V
     - 0.236
     - 0.236
     - 0.233
   * - High swing margin at ff_hot, V
     - 0.226
     - 0.226
     - 0.225
   * - Supply current at ff_hot, uA
     - **84.1**, 7 of 40 over 80
     - **84.1**, 7 of 40
     - **84.1**, 7 of 40
   * - Power-up at ss_hot, us
     - **none** in 4 of 80 runs
     - **none** in 2 of 80 runs
     - 3.46

Five more probes of the same commit, run with the same command, gave these.

.. list-table::
   :header-rows: 1

   * - Probe
     - Worst noise, nV/rtHz
     - Binding rows missed
   * - Mirror 1.95 by 9 um, nine times the area, same W/L
     - 135.6 at ss_hot
     - none, phase margin 65.69 deg at ff_hot, floorplan refused
   * - Mirror 0.65 by 6 um, half the W/L
     - 187.0 at ff_hot
     - DC gain 69.46 dB and swing 0.339 V at ff_hot, power-up
   * - Mirror 0.65 by 12 um, a quarter of the W/L
     - 263.9 at ff_hot
     - DC gain 62.63 dB at ff_hot, GBW 4.98 MHz and falling slew 3.22 V/us
       at ss_hot, swing, power-up
   * - Mirror 1.3 by 12 um, half the W/L
     - 142.6 at ff_hot
     - DC gain 69.84 dB and swing 0.330 V at ff_hot, power-up
   * - M5 at 16 fingers, Cc as committed
     - 324.8 at tt
     - as attempt 3, and GBW 15.59 MHz at ff_cold

A lower W/L cuts gm3, but it raises the mirror's saturation voltage. M4's
drain is G6, which the class-AB loop holds at M6's gate voltage, 0.79 V at
ff_hot, while M4 needs 0.61 V there on the committed sizes. At half the W/L
it needs 0.88 V, and with twice the current 0.86 V, so M4 leaves saturation at
the hot corners and the DC gain falls. Attempt 3 loses its DC gain the same
way. Doubling the tail raised gm1 only by 1.43 times at ss_hot, because the
pair's gm/ID fell from 8.3 to 6.1, while gm3 rose by 1.29, so the noise fell
by 6 %.

The noise by device after each attempt, at ss_hot in nV/rtHz, found the same way:

.. list-table::
   :header-rows: 1

   * - Devices
     - Committed
     - 1, mirror x4
     - 2, mirror x16
     - 3, tail x2
   * - Load mirror, M3 and M4
     - 326.1
     - 144.9
     - 71.2
     - 304.0
   * - M9, M17 and the pair, each
     - 53.2 to 53.5
     - 53.2 to 53.5
     - 53.1 to 53.3
     - 38.7 to 59.0
   * - Thermal noise of every device
     - 45.4
     - 44.9
     - 45.1
     - 37.9
   * - Total
     - 340.3
     - 174.6
     - 120.3
     - 319.7

The row is out of reach for this design. Without any mirror noise at all, the
pair, M9 and M17 leave about 97 nV/rtHz at ss_hot with M8 and M16, and
thermal noise alone is 45.4 nV/rtHz. Every contributor is referred through
gm1, so thermal noise alone reaches 15 nV/rtHz only at about nine times gm1,
(45.4/15) squared. That asks for several times the tail current even in weak
inversion, and Cc with it for the GBW product, while the supply current is
already at 73.5 of its 80 uA at ff_hot.

Offset, the fifth attempt
~~~~~~~~~~~~~~~~~~~~~~~~~

The section Offset budget records four attempts. The fifth is noise attempt 1,
the load mirror at four times its area, w 1.3 um and L 6 um, which the sizing's
budget from ``gusla size`` names as the largest share, 2.19 of 2.76 mV at
commit 72827f7. The
larger mirrors of the noise attempts ran too. All are from the same fixed
seeds at tt on the schematic, at commit 72827f7.

.. code-block:: console

   signoff sim signoff/opamp.toml offset --corner tt --schematic --samples 300 -j 2

.. list-table::
   :header-rows: 1

   * - Sizes
     - Sigma, 300 samples
     - Mean
     - Worst sample
     - Sigma, 40 samples
   * - Committed, commit 72827f7
     - 3.06 mV
     - -0.90 mV
     - -10.04 mV
     - 2.94 mV
   * - Fifth attempt, load mirror 1.3 by 6 um
     - 2.26 mV
     - -1.09 mV
     - -8.35 mV
     - 2.03 mV
   * - Load mirror 1.95 by 9 um
     - 2.09 mV
     - -0.82 mV
     - -7.56 mV
     - not run
   * - Load mirror 2.6 by 12 um, noise attempt 2
     - 2.03 mV
     - -0.69 mV
     - -7.16 mV
     - not run

A sigma of 300 samples is uncertain by about 4 %. The 2.76 mV that ``make mc``
gave in the section Stretch rows is from the sizes of commit 8746a62, with a
larger pair. The fifth
attempt costs what noise attempt 1 costs above, 5.1 deg of phase margin at
ff_hot and 4.4 deg at ff_cold, 4.9 deg on the worst of 40 samples at ff_hot,
and the block's floorplan cannot hold its mirror. It misses no binding row
that the committed sizes meet.

The row stays out of reach on these sizes. The mirror's share falls as one over
the root of its area. From the committed sizes and the fifth attempt, the rest,
from the pair, the floating source and its feed, is about 1.9 mV. The larger
mirrors bear this out. The same estimate predicts 2.08 and 2.01 mV for them,
and they gave 2.09 and 2.03 mV. A mirror without any mismatch would therefore
leave about 1.9 mV, only 4 % under the row, which is the uncertainty of each
run, and a mirror that comes near that already costs the phase margin of noise
attempt 2.
Meeting 2 mV with a margin needs the pair's gate area too, and the pair's
drain charge costs phase margin (section Offset budget).

The re-sizing for the mismatch rows (section Under mismatch) then gave the
load mirror 1.05 by 4 um, and the fifth attempt was run again on the sizes of
commit fecdb74, with the layout's phase margin in view. Its mirror is the
same device at L 6 um, 1.6 by 6 um at gm/ID 3.5, and every other size is the
committed one. Both offsets are of 300 samples at tt on the schematic, the
committed one from ``make mc`` at commit 855fa93.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Offset sigma
     - Phase margin at ff_hot, schematic
     - Worst of 40 samples at ff_hot, schematic
   * - Committed, commit fecdb74
     - 2.72 mV
     - 75.4 deg
     - not run on the schematic
   * - Fifth attempt, load mirror 1.6 by 6 um
     - 2.38 mV
     - 71.6 deg
     - 69.2 deg

The extracted layout of commit fecdb74 keeps 70.3 deg at ff_hot and 67.5 deg on
the worst of its 40 samples, and the extraction takes 5.1 deg there, so the
attempt would leave about 66.5 deg nominal on the layout. It still misses the
row by 0.38 mV, and the rest of the budget, the pair and the floating
source's feed and sink, keeps the row out of reach without the pair's gate
area.
