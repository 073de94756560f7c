Sizing
======

You size Gusla's op-amp in two steps. ``make gmid`` sweeps the kit's
thick-oxide transistors in ngspice and writes gm/ID tables into
``data/gmid/``. ``gusla size`` then runs the two-stage Miller procedure on
those tables and on the kit's own passive corners, prints every device and the
predicted figures at each corner, and writes the committed device sizes to
``gusla/blocks/opamp_sizes.toml``. The op-amp's netlist and layout read that
file, so one change of it changes both.

.. code-block:: console

   make gmid          # only after a change of the kit or of the generator
   .venv/bin/gusla size

The predictions are hand-procedure figures. The op-amp's benches measure the
real ones.

The reference procedure
-----------------------

``gusla/sizing/miller.py`` codes the hand design procedure of the lesson
Operational amplifier design (section A hand design procedure) step by step.
Each step is a function of the quantities before it.

.. list-table::
   :header-rows: 1

   * - Step
     - Function
   * - Cc from CL, at least 0.22 CL, rounded up to 0.5 pF
     - ``miller_capacitor``
   * - I5 from the slew rate
     - ``tail_current``
   * - gm1 from the GBW product
     - ``input_transconductance``
   * - p2 that the phase margin needs, then gm6 from it
     - ``second_pole_needed``, ``second_stage_transconductance``
   * - Rz = (1 + CL/Cc)/gm6
     - ``nulling_resistor``
   * - stage gains, dominant pole, p2, right-half-plane zero
     - ``stage_gain``, ``dominant_pole``, ``pole_of``
   * - phase margin with and without Rz
     - ``phase_margin``

``miller.design()`` runs the steps on the lesson's illustrative constants, and
``miller.report()`` prints them as the lesson does. ``tests/test_miller.py``
holds every printed line to its printed digits: Cc 1.5 pF, I5 7.5 uA, gm1
47 uS, gm6 326 uS, Rz 13.3 kohm, 79.8 dB, p2 needed 8.66 MHz, I6 33 uA,
dominant pole 509 Hz, p2 10.39 MHz, right-half-plane zero 34.6 MHz, phase
margin 56.1 deg without Rz and 79.3 deg with it, and 40 uA.

The gm/ID tables
----------------

``make gmid`` runs ``data/gmid/make_tables.py``. It sweeps
``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5`` at tt,
ss and ff, at -40, 27 and 125 C, for L of 0.5, 1, 2, 3, 4, 6, 8, 12, 16 and
20 um and VDS of 0.3, 1 and 2 V, and writes one CSV table for each, 540 in all. It runs one
ngspice for each device, process and temperature, each on one thread in its own
folder under ``build/gmid/``, spread over the cores, and prints a line for
each table. On this machine's 8 cores it takes about 30 s.

A table is named like ``pfet_ff_125c_l2_vds2.csv``. Its header names the
generator, the device, the corner, the width and the length. A pfet table holds
magnitudes (VSG, VSD and \|ID\|).

.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
   * - ``vgs_v``
     - gate-source voltage, in rows of 20 mV up to 3.3 V
   * - ``id_w_a_per_um``
     - drain current per um of width
   * - ``gm_id_per_v``
     - gm/ID, gm from the derivative of the drain terminal's current
   * - ``gm_gds``
     - gm/gds, gds from the derivative of the drain terminal's current
   * - ``ft_hz``
     - gm/(2 pi Cgg)
   * - ``vdsat_v``
     - VDS(sat) of the model

The devices are one finger of 2 um, in the kit's 1 to 3 um width bin, where
most of the op-amp's fingers lie. A table starts at the first row whose current
is 50 times the leakage of ngspice's gmin, so that gm/ID is never taken from
that leakage.

gds comes from the drain terminal because ``@m[gds]`` leaves out the
drain-to-body current of a hot PMOS near L 2 um. At ff, 125 C, L 2 um, VSD 2 V
and VSG 0.90 V, ``tests/test_gmid_tables.py`` printed at commit 20f750e:

.. list-table::
   :header-rows: 1

   * - Figure
     - pfet
     - nfet (VGS 0.78 V)
   * - gm/gds, table
     - 67.02
     - 520.3
   * - gm/gds, drain terminal in a direct run
     - 67.03
     - 520.3
   * - gm/gds with ``@m[gds]``
     - 230.0
     - 520.5
   * - body current over drain current
     - 2.1 %
     - 0.0004 %

The same pfet at L 1 um and at L 3 um shows no such current, which is why PMOS
gain devices use those lengths. The effect depends on the width bin. In a
probe of 10 um fingers it showed at ss and not at ff.

``gusla plot-gmid`` draws each device's tables on two PNG pages in
``build/gmid/plots/``: ID/W, gm/gds and fT against gm/ID with gm/ID against
VGS, once for every L at tt and 27 C, and once for every corner at L 1 um.

You look a point up with ``gusla.sizing.gmid``:

.. code-block:: python

   from gusla.sizing.gmid import table

   pair = table("pfet", "tt", 27, 1, 2)           # type, process, temp, L, VDS
   point = pair.at("gm_id_per_v", 10.7)           # or "vgs_v", "id_w_a_per_um"
   width = 5.4e-6 / point["id_w_a_per_um"]         # um for 5.4 uA

The look-up interpolates with a monotone cubic. A point outside the table
raises ``TableError``, and the table is never extrapolated. gm/ID is looked
up on its falling branch at the top of the table, because the nfet at L 3 and
4 um peaks twice in weak inversion. A missing table, a garbled line or header,
or a header that disagrees with the file name fails with the file's name.

The op-amp's sizing
-------------------

``gusla size`` sizes the op-amp of Gusla architecture (section The op-amp):
a PMOS input pair with an NMOS mirror load, a class-AB output driven through a
floating current source, Cc in series with Rz, and a PMOS beta multiplier as
the constant-gm bias. It reads the specification's limits and corners from
``signoff/opamp.limits.toml`` and the crossings from
``signoff/opamp_crossings.limits.toml``, and predicts every figure at all 13
corners.

Every current is a whole number of units of the bias core's current Ib. The
tail M5, the reference feed M10 and the core's pfets share one finger of L
6 um at gm/ID 10 at tt, near the pair's own inversion level, so that gm1 still
follows 1/Rb. The nfet sinks of the bias core (MC3, MC4), of the floating
source (M9 and its replica M17) and of the pfet reference (M13) share L 20 um
at gm/ID 5. At L 2 um the drain conductance of MC3, whose drain is PB, let a
VSS ripple move PB and NB, and the op-amp's VSS rejection at 1 kHz was
59.7 dB at ss_hot. The feed M8 and its replica diode M16 are pfets of L 12 um
at gm/ID 4, one finger a unit, and the replica branch M16, M17 and M18 runs at
one unit while the feed carries four. The load mirror runs at gm/ID 3.5 with
L 4 um. Strong inversion gives a current source the least offset for its area,
and the op-amp's guide gives the budget.

The lengths of the core follow the mismatch rows. The core's current follows
the threshold difference of MC1 and MC2 over I Rb, about 1 % a millivolt, and
M5 and M10 copy MC1's threshold as well, so the core set most of the spread of
the supply current and of the rising slew under mismatch. At L 6 um the pfets
on PB have nine times the area that they had at L 2 um at the same W/L, and at
L 20 um the nfet mirror MC3, MC4 has 2.6 times the area of L 12 um. The op-amp's
guide (section Under mismatch) gives the current budget before and after.

.. list-table::
   :header-rows: 1

   * - Step
     - What sets it
     - Binding corner at commit 18115c7
   * - Cc
     - 0.2 CL in four square MIM units, which the class-AB stage's Gm2 allows
     -
   * - I5 = 10 Ib
     - slew rate 45 % above its limit at the weakest bias current, with 60 fF
       of wiring and a fifth of the pair's gate capacitance on the tail node
     - ff_cold_high_rc
   * - gm1 and the pair's width
     - GBW product 6 % below the centre of its floor and ceiling, on a
       geometric scale, over the spread of gm1 and Cc. The pair takes the
       shortest table length whose gate area reaches 100 um2 a side
     - ss_hot and ff_cold
   * - Rb and the core's width
     - the core's VSG difference at tt, then the core solved from the tables at
       every corner
     -
   * - M3 and M4
     - gm/ID 3.5 at L 4 um, whose pole and zero at the diode still leave the
       phase margin
     -
   * - output current = N Ib
     - p2 at the lesson's need for 55 deg with no cancellation, and 65 deg or
       more with Rz, at every corner
     - ss_hot_low_rc
   * - Rz = 1.6 (1 + CL/Cc)/Gm2
     - six res_high_po units, their zero near the unity-gain frequency; Rb in
       whole units of the same array
     -

The phase margin comes from a small-signal loop model at each corner: the
dominant pole, p2 and the Rz zero of the Miller stage with the gate capacitance
of M6 and M7, the Rz pole with that capacitance, the mirror's pole and zero,
the pair's zero in the right half plane, and the pole at M7's gate. The
floating source alone drives M7's gate, so M7's share of Gm2 lags with a pole
at the floating source's gm over M7's gate capacitance and its wiring, and a
zero where Gm2 is whole again, at that pole times Gm2 over gm6. With two
units through the floating source that pole sat near 35 MHz at ff_hot against
a unity-gain frequency of 9 MHz. The floating source now carries four, two
through each of MB1 and MB2.

Rz is 1.6 times the reference's (1 + CL/Cc)/Gm2, which would about cancel p2,
so that its zero lies near the unity-gain frequency, where its lead pays for
the poles of the mirror, the pair, M7's gate and Rz itself. Of 1.0, 1.2, 1.4
and 1.6, each raised the worst predicted phase margin, from 59.7 to 65.9 deg
at ss_hot_low_rc, and 1.8 asked for units longer than the strips while the
output search starts small.

``gusla size`` refuses to write the sizes file when a predicted figure misses a
limit of the specification, and names each miss. It also builds each sized
primitive once, so that a size the library does not allow fails here.

Before it sizes anything, ``gusla size`` reads both limits files and refuses a
garbled one. It exits with 1, writes nothing and leaves an old sizes file as it
was. The message names the file, the row or corner, and the key, for example
``row gbw: min = 'x' is not a finite number``. It refuses a bound that is not a
finite number, a binding row with neither min nor max, a row without a name or
figure, a row named twice, a corner whose vdd or temp is not a number or whose
process, res or cap is not a kit corner, and a file without ``[[corner]]``
entries. An integer bound reads as the same float.

Predicted figures
-----------------

``gusla size`` printed these at commit 210f875. GBW is gm1/(2 pi Cc), with the
kit's Cc and 4.8 % more for wiring, which the extracted 10 um unit of the MIM
bench showed. The phase margin counts the parasitics that the layout adds
(see below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ib, uA
     - GBW, MHz
     - Slew, V/us
     - Supply, uA
     - Phase margin, deg
     - DC gain, dB
   * - tt
     - 1.45
     - 8.21
     - 10.06
     - 50.9
     - 75.4
     - 90.2
   * - tt_cold
     - 1.24
     - 8.57
     - 8.64
     - 43.8
     - 77.1
     - 93.1
   * - tt_hot
     - 1.66
     - 7.68
     - 11.52
     - 58.2
     - 73.2
     - 86.0
   * - ss_cold
     - 1.06
     - 6.77
     - 6.58
     - 37.4
     - 82.6
     - 93.6
   * - ss_hot
     - 1.41
     - 6.08
     - 8.74
     - 49.5
     - 78.7
     - 87.0
   * - ff_cold
     - 1.52
     - 11.19
     - 11.97
     - 53.7
     - 71.1
     - 92.3
   * - ff_hot
     - 2.04
     - 10.03
     - 16.04
     - 71.7
     - 67.3
     - 84.3
   * - ss_cold_low_rc
     - 1.59
     - 11.04
     - 12.45
     - 55.8
     - 70.9
     - 91.8
   * - ss_hot_low_rc
     - 2.14
     - 9.93
     - 16.81
     - 75.2
     - 67.1
     - 83.3
   * - ff_cold_high_rc
     - 1.03
     - 6.87
     - 6.39
     - 36.4
     - 82.7
     - 93.9
   * - ff_hot_high_rc
     - 1.36
     - 6.13
     - 8.44
     - 47.8
     - 78.9
     - 87.5

The two 3.0 V crossings predict the same figures as ss_cold and ff_hot, but
leave the tail device 0.22 V at ss_cold_3v0, against its VDS(sat) of 0.13 V.

How far to trust them
---------------------

- The bias core solved from the tables lies 0.3 % above an ngspice operating
  point of the sized core at ff_cold_high_rc, in the run of
  ``tests/test_sizing.py`` at commit 8746a62, which CI repeats. At commit
  20f750e, with fingers of 1.85 by 1 um, it lay 7.1 % below. The core's
  fingers of 4.3 by 2 um are still not the tables' 2 um, and each device takes
  the table of the nearest VDS.
- The mirror ratios are taken as exact, and the output current as N Ib from
  the translinear loops.
- The model holds the pole at M7's gate. At commit 18115c7 it predicted
  75.4 deg of phase margin at tt and 67.3 deg at ff_hot, against 76.2 and
  70.5 deg on the extracted layout (the op-amp guide, section Extracted
  figures) and 82.4 and 76.1 deg on the schematic. Before, without that pole
  and with the smaller allowances below, it predicted 67.1 deg at ff_hot for
  the first layout, which measured 59.8 deg.
- The loop holds the pair's zero in the right half plane at gm1/(0.4 Cgg),
  from the 40/60 charge partition of the kit's models. At commit 8746a62 it
  predicted 73.9 deg of phase margin at tt against 72.2 deg measured.
- ``gusla size`` prints the offset budget at tt by device group, from the
  kit's ``sw_mm_vth0`` and each group's gm over gm1. At commit 8746a62 it gave
  2.59 mV against 2.76 mV from 300 mismatch samples.
- The parasitics are allowances from the first extracted layout, at commit
  424f0cb, which held 23 fF on the tail node, 36 fF on G6, 24 fF on G7,
  30 fF on the mirror's diode node and 87 fF on OUT. The sizing allows 60,
  45, 30, 35 and 100 fF, and ``gusla nodes`` holds the layout to budgets within
  them.
- The rising slew came out 7 % under the prediction on the schematic and
  another 7 % under on the extracted layout, at ff_cold_high_rc with the old
  margin of 15 %. The prediction leaves out two losses of the rising edge. At
  ss_cold the tail rises 0.44 V by mid-edge, so M5's drain conductance gives
  up about 5 % of I5, and the same rise kicks PB up by 5 mV through M5's gate
  overlap, which costs about 5 % more (a probe of M5's current and PB on the
  schematic, with the 6 um core and eight tail units). Mismatch then takes 2.5 sigma of about 5 %. The
  margin is 45 % now, against 25 % before.
- The start-up's pull-up is five pieces of 0.42 by 20 um in series, because
  the kit's models end at L 20.2 um. Its current is scaled from the L 4 um
  table by 4/L for L 100 um. Against the pull-up deck of
  ``tests/test_sizing.py`` at tt, this lies 7 % low, and the L 20 um table
  scaled by 1/5 would lie 11 % low.
- The worst predicted phase margin is 67.1 deg at ss_hot_low_rc, where the
  target binds. More output current no longer raises it, since M7's gate
  grows while the floating source's gm stays, so the floating source's
  current and Rz's lead set it.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test file
     - What it holds
   * - ``tests/test_miller.py``
     - every printed result of the lesson, to its printed digits
   * - ``tests/test_gmid_tables.py``
     - all 540 tables with their headers, one row of each device against a
       direct ngspice run within 2 %, ``@m[gds]`` more than twice off for the
       pfet, and the generator reproducing the committed nfet tables at tt,
       27 C
   * - ``tests/test_gmid.py``
     - look-ups against a device solved by hand, points just past each edge,
       a double gm/ID peak, missing and garbled tables
   * - ``tests/test_kit_passives.py``
     - the kit's MIM factor of a 10 um unit (1.136 high, 0.873 low), hand sums
       of the MIM unit and the resistor, one ngspice run at ss_hot
   * - ``tests/test_sizing.py``
     - worst-corner choices in both orders, each miss just past its limit, the
       loop model against a two-pole loop solved by hand with and without the
       pole at M7's gate, the committed sizes against a fresh run, the same
       sizes with the corners reversed, the predictions at tt by hand, M7's
       gate pole among them, the bias core against ngspice, and garbled limits
       files refused with the row and key named
