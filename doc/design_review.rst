Design review
=============

Gusla's op-amp is a two-stage Miller amplifier with a nulling resistor, a
class-AB output stage driven through a floating current source, and a
constant-gm bias generator, all drawn from the library's primitives. This page
is the project's own review table for it. It takes each finding of the design
review of the plan, of its review of the layout plan and of its review of the
mismatch rows, and each case of the second review of the plan. For each it
tells you the fix or the reason there is none, the test or run that covers it,
and whether that test exists yet or which release brings it.

Releases follow the plan (Gusla architecture, section Release order). Release
0.1 brings the primitives, 0.2 the sizing and the benches on the schematic,
0.3 the layout, the extraction and the rows held under mismatch, and 0.4 the
bias generator and the hand-over views. Every primitive of release 0.1 exists.
These are the MOS finger device,
the guard rings, the differential pair, the current mirror, the MIM array and
the resistor array, with the benches of the pair, the mirror and both arrays,
and the layout check for rings and dummies. Of release 0.2 the sizing exists:
the reference's procedure, the gm/ID tables and ``gusla size``, described in
doc/sizing.rst. So do the op-amp's netlist, the nine benches of its binding
and stretch rows, its three schematic faults, ``make crossings``, ``make mc``
and ``gusla report``, described in doc/opamp.rst. ``signoff run
signoff/opamp.toml`` runs the benches on the schematic at the seven corners
of the specification, and at commit 57adf31 every binding row was met there
and every fault was caught. ``make crossings`` met every binding row at the
seven crossings at the same commit. Of release 0.3 the layout exists: the
block drawn from the primitives, clean in signoff's DRC and LVS, with the
benches run on its extraction. At commit 424f0cb every binding row but the
phase margin was met there. The sizing then gained the pole at M7's gate and
allowances for the layout's parasitics, and at commit 6b2c323 every binding
row was met on the extracted layout at the seven corners and at the
crossings, every fault was caught, and the op-amp's sign-off passed. Every row that is not met or not built is listed
in ``signoff/pending``, which CI prints on every run.

Findings of the design review
-----------------------------

A limit named below is the specification's. Corner names are those of the
sign-off configurations (``ss_cold`` is ss at -40 C with high passives,
``ff_cold_high_rc`` is the ff -40 C crossing with high passives).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 16

   * - #
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
     - Status
   * - 1
     - With a quasi-floating gate on M7, a quarter-width M6 leaves M7 about
       45 % of the output gm. Phase margin stays at 65 deg or more, above the
       60 deg limit, so the planted fault cannot fail.
     - high
     - The output stage uses a floating current source between the output
       gates. M6 then sits inside the translinear loop, so a quarter-width M6
       cuts the quiescent current and Gm2 about fourfold. The fault patches the
       committed device sizes, so netlist and layout change together.
     - Fault ``m6_quarter_width`` against ``spec:phase_margin``, on the
       schematic and on the extracted layout.
     - Caught on the schematic. The patch cuts M6 to w 0.44 um in the sizes
       file, and the phase margin fell to 48.6 to 56.5 deg at all seven
       corners, least at ``ff_hot`` (commit 57adf31, ``signoff run
       signoff/opamp.toml``). On the extracted layout at commit 6b2c323 the
       patch cuts M6 from 1.85 to 0.46 um, and the phase margin fell to
       52.2 deg at ``ff_hot``, under 60 deg at five corners.
   * - 2
     - At the slowest corner the MIM is 1.136 of typical and gm1 falls to 0.75
       to 0.84 of typical, so a GBW of 6.7 MHz at tt drops to 4.8 to 4.9 MHz,
       below the 5 MHz limit. A 10 MHz ceiling left the typical value a window
       of only 6.84 to 7.34 MHz.
     - high
     - gm1/(2 pi Cc) is 7.5 MHz at tt. The sizing reads ``sw_cap_mim_ca`` and
       ``sw_cap_mim_dw`` from the kit, the input pair runs at the bias core's
       inversion level, and the GBW ceiling is 15 MHz.
     - Sizing test on the kit's MIM parameters. Loop bench at ``ss_hot``,
       ``ss_cold`` and ``ff_cold``.
     - The sizing test exists: ``tests/test_kit_passives.py`` gives a 10 um
       unit 1.136 of typical at the high corner and 0.873 at the low one, and
       ``gusla size`` reads those parameters. It centres gm1/(2 pi Cc) at
       8.66 MHz at tt, between 6.50 MHz predicted at ``ss_hot`` and 11.67 MHz
       at ``ff_cold`` (commit 20f750e). The loop bench exists and ran at all
       seven corners on the schematic (commit 57adf31, ``signoff run
       signoff/opamp.toml``). It measured 6.53 MHz at ``ss_hot``, 8.53 MHz at
       tt and 11.3 MHz at ``ff_cold``. At the crossings it measured 6.47 MHz
       at ``ss_cold_3v0`` and 11.0 MHz at ``ss_cold_low_rc`` (same commit,
       ``make crossings``). On the extracted layout at commit 6b2c323 it
       measured 5.87 MHz at ``ss_hot`` and 10.3 MHz at ``ff_cold``, and
       5.79 to 10.3 MHz at the crossings.
   * - 3
     - With 6.1 uA of tail current at ss -40 C, less the charge of the tail
       node's 40 to 60 fF, rising slew was 5.0 V/us. At the ff -40 C
       high-passive crossing, where the bias current is 0.51 of typical, it
       was 4.7 V/us. The limit is 5 V/us.
     - high
     - I5 is 12 uA at a Cc of 1.0 pF, and the 1.5 pF option is dropped.
     - Step bench at ``ss_cold``. ``make crossings`` at ``ff_cold_high_rc``.
     - ``gusla size`` sizes I5 at the weakest bias current over the corners
       and the crossings, which is ``ff_cold_high_rc``. It gives 10.8 uA at tt
       and a predicted 5.84 V/us there, with 60 fF on the tail node (commit
       20f750e). The step bench exists and ran at all seven corners on the
       schematic (commit 57adf31). Its least rising slew is 6.00 V/us, at
       ``ss_cold``. ``make crossings`` measured 5.77 V/us at
       ``ff_cold_high_rc`` and 5.74 V/us at ``ss_cold_3v0``, the least of the
       crossings (same commit). The slew margin of the sizing is 25 % since.
       On the extracted layout at commit 6b2c323 the least rising slew was
       5.79 V/us at ``ss_cold`` and 5.51 V/us at the crossings, at
       ``ss_cold_3v0``. The crossings' margin
       is thin, see case 2 of the second review.
   * - 4
     - At the ss 125 C low-passive crossing the bias current is 2.09 times
       typical. A 34 uA budget then reaches 71 uA, and the 1.5 pF option
       82 uA, against the 80 uA limit.
     - high
     - The typical total stays at about 35 uA, which gives 64 uA at ff 125 C
       and 73 uA at that crossing.
     - Supply bench at ``ff_hot``. ``make crossings`` at ``ss_hot_low_rc``.
     - ``gusla size`` predicts 39.4 uA at tt, 57.8 uA at ``ff_hot`` and
       62.1 uA at ``ss_hot_low_rc`` (commit 20f750e). The supply bench exists
       and ran at all seven corners on the schematic (commit 57adf31). It
       measured 40.5 uA at tt and 64.0 uA at ``ff_hot``. ``make crossings``
       measured 64.3 uA at ``ss_hot_low_rc`` (same commit). On the extracted
       layout at commit 6b2c323 it measured 73.5 uA at ``ff_hot`` and 75.3 uA at
       ``ss_hot_low_rc``, with four units through the floating source.
   * - 5
     - A miss at a crossing, or a planted fault that is built but not caught,
       had no row to be listed under. The locked list of open rows held none,
       and the project may add only ``tool:`` rows to it.
     - high
     - The crossings are their own configuration ``opamp_crossings`` with
       locked limits. The locked list holds a row for every crossing row and
       for each named fault.
     - The lock check of ``signoff run signoff/primitives.toml``.
       ``make crossings``.
     - Covered. The lock check passes, and every row of ``signoff/pending``
       is on the locked list or starts with ``tool:``. ``make crossings``
       runs ``signoff run signoff/opamp_crossings.toml``, whose ten
       ``/schematic`` rows were dropped once it met them (commit 57adf31). On
       the extracted layout at commit 6b2c323 every fault is caught, so no
       ``opamp:faults:`` row is listed.
   * - 6
     - With a quasi-floating gate, about 1.1 pC must reach the coupling
       capacitor through a resistor that carries about 20 nA. The output then
       needs 50 to 100 us against the 100 us limit.
     - medium
     - The quasi-floating gate is dropped (fix 1).
     - Power-up bench, both ramps, at ``ss_cold`` and ``ff_hot``.
     - The power-up bench exists with the rule of case 1 of the second
       review, and ran with both ramps at all seven corners on the schematic
       (commit 57adf31). The longest settling was 3.19 us, at ``ss_hot`` with
       the 1 us ramp, and 3.13 us at the crossings. On the extracted layout at
       commit 6b2c323 the longest was 2.66 us, at ``ss_hot`` with the 1 us
       ramp.
   * - 7
     - A hot PMOS at L 2 um loses gain through drain-to-body current that
       ``@m[gds]`` does not show. Its gm/gds is 48 to 75 at ff 125 C, which
       leaves 72 dB of DC gain and 59.8 dB at the low end of the swing.
     - medium
     - gds in the gm/ID tables is the derivative of the drain terminal's
       current, and PMOS gain devices use L of 1 um, or 3 um and above.
     - Table point of pfet 20/2 at ff 125 C against the terminal-current
       derivative. Loop and swing benches at ``ff_hot``.
     - The table check exists. The tables hold fingers of 2 um, and at ff
       125 C, L 2 um and VSD 2 V the pfet's gm/gds is 67 from the drain
       terminal against 230 from ``@m[gds]``, with a body current of 2.1 %
       (``tests/test_gmid_tables.py``, run at commit 20f750e). The sizing's PMOS
       gain devices use L 1 um. The loop and swing benches exist and ran at
       all seven corners on the schematic (commit 57adf31). At ``ff_hot`` they
       measured 79.3 dB of DC gain and swing margins of 0.216 V at VSS and
       0.208 V at VDD, the worst of the seven corners. On the extracted layout
       at commit 6b2c323 they measured 78.8 dB and margins of 0.211 V and
       0.204 V at ``ff_hot``.
   * - 8
     - The kit gives pfet_g5v0d10v5 a VT mismatch of about 12 mV um, so a pair
       of 3.5/1 to 10/2 has 5 to 9 mV of offset sigma against the 2 mV
       stretch row.
     - low
     - The pair gets about 110 um2 of gate area. The area is set after I5,
       because it loads the tail node and lowers the mirror pole.
     - Offset bench with 40 samples in CI. ``make mc`` with 300 samples.
     - Improved, and the stretch row is still missed. The pair now has 140 um2
       of gate a side, a replica branch takes the bias core's mismatch out of
       the floating source's feed, and the feed, sink and mirror run in strong
       inversion. The offset bench measured 2.67 mV on 40 samples in CI, and
       ``make mc`` 2.76 mV on 300 samples (commit 8746a62), down from 8.85 and
       9.62 mV at commit 57adf31. The pair's zero and the mirror's pole stop a
       larger pair and a longer mirror, as the op-amp's guide shows. Listed as
       ``gusla:stretch:offset_sigma``.
   * - 9
     - The thermal noise floor at a gm1 of 47 uS is about 37 nV per root
       hertz. The 15 nV stretch row needs gm1 near 265 uS and more than 55 uA
       of tail current.
     - low
     - None within the current budget. The stretch row stays printed as unmet,
       and the datasheet gives the measured noise.
     - Noise bench at tt.
     - The noise bench exists and runs at all seven corners. It measured 396
       to 462 nV/rtHz at 1 kHz (commit 57adf31), where flicker noise of the
       bias core, the nfet load mirror and M9 dominates. The thermal floor
       from the gm1 of 56.3 uS simulated at tt at commit a5c928f is
       29.9 nV/rtHz. Listed as
       ``gusla:stretch:noise``. The datasheet comes with 0.4.
   * - 10
     - The shared Rz and Rb array needs about 20 strips, more than the sweep's
       largest array of 12 units. The op-amp's CI work takes 35 to 45 minutes
       run one after another, not 15.
     - low
     - The sweep goes to 24 units, and independent configurations run side by
       side.
     - Primitive sweep in CI. CI wall time on 2 cores.
     - The sweep holds resistor arrays of up to 24 units, among them the
       op-amp's ``res_w1p41_l10_rz4_rb20_d1`` of 4 + 20 units, since commit
       14d26f4. ``.ci/run`` on a clean clone pinned to 2 cores took 6 min
       27 s at commit b80fd36, with an empty HOME. It ran the op-amp's nine
       benches with 40 mismatch samples and its three faults, and its
       op-amp sign-off took about 2 min 40 s of that.

Cases of the second review
--------------------------

The second review of the plan found two cases by reading the plan and the
specification, and nothing was simulated. Each rule below will be carried in
the description of the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 4 36 16 22 12 10

   * - #
     - Case
     - Where it bears
     - What the project does
     - Covered by
     - Status
   * - 1
     - The power-up bench can pass an op-amp whose bias never starts. The
       benches hold the input at half the supply, so the gain-of-30 network
       returns to half the supply and the output's operating point is that
       same voltage. If the beta multiplier stays at zero current, M5, M6 and
       M7 are off, and the feedback network pulls the output to half the
       supply within microseconds. With a systematic offset below 0.67 mV
       (20 mV / 30), ``settle_us`` passes. The other benches start from a DC
       solution, which can be the conducting one, so they pass too. The
       specification's power_up row foresees only a latch at a rail. The case
       holds for the plan as written, checked by reading the plan and not by
       simulation, since nothing of the op-amp is built.
     - The plan (Gusla architecture, sections Benches and the specification
       and Risks that the design must close), and the specification's
       power_up row.
     - The power-up bench sets the input 20 mV away from the feedback
       network's reference, so the expected operating point lies 0.6 V from
       where a dead amplifier rests. It requires the output to stay inside the
       settling band until the run ends.
     - Power-up bench, both ramps, and its tests on a model that rests at a
       rail and one whose output never moves.
     - Covered on the schematic. The bench ran at all seven corners (commit
       5863a01), and ``tests/test_bench_powerup.py`` holds both failing
       models. On the extracted layout it settled within 3.37 us at every
       corner (commit 424f0cb), and within 2.66 us at commit 6b2c323. The row is
       no longer listed.
   * - 2
     - A change after release 0.3 can break a binding crossing row unseen.
       ``make crossings`` runs once on the schematic at 0.2 and once on the
       extracted layout at 0.3, and CI never runs it. Rising slew at the ff
       -40 C high-passive crossing is 0.51 x 12 uA / 1.186 pF = 5.2 V/us,
       with Cc at 1.136 pF plus 0.05 pF on the tail node. CI's weakest corner,
       ss -40 C, gives 0.59 x 12 uA / 1.186 pF = 6.0 V/us. If work on the
       bias generator in 0.4 lowers its current by 5 %, the crossing falls to
       4.9 V/us and misses the 5 V/us limit, while CI shows 5.7 V/us and
       passes. The case holds for the plan as written, checked by reading the
       plan and not by simulation, since nothing of the op-amp is built.
     - The plan (Gusla architecture, sections Sign-off and Release order),
       ``opamp_crossings`` and release 0.4.
     - ``make crossings`` passes on the extracted layout of the exact commit
       being released, for every release from 0.3 on.
     - ``signoff run signoff/opamp_crossings.toml`` on the extracted layout,
       which ``make test`` runs in CI.
     - ``make crossings`` exists and met every binding row on the schematic
       (commit 57adf31). Its least rising slew was 5.74 V/us at
       ``ss_cold_3v0``, against 6.00 V/us at ``ss_cold`` in CI. On the
       extracted layout at commit 6b2c323 it met every binding row, with
       5.51 V/us at ``ss_cold_3v0`` against 5.79 V/us at ``ss_cold`` in CI,
       and at commit fecdb74 with 6.07 V/us at ``ss_cold_3v0`` against
       6.20 V/us at ``ss_cold``. CI runs it on every landing now.

Findings of the review of the layout plan
-----------------------------------------

Two reviews read the plan for the layout before release 0.3 was handed out
(Gusla design review, section Review of the release 0.3 layout plan). The
first read the plan against the requirements, the locked files and the
library's code, and found cases 16 to 20. The second read the two layout
tasks and found cases 21 to 25, to which it gave no severity. The severities
of 21 to 25 below are the project's own. The runs named are on the extracted
layout unless the row says otherwise. Commit 424f0cb holds the first layout,
and commit 6b2c323 the layout after the re-sizing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 16
     - Inside one 2 x 2 MIM array all four top plates share one met4 bus, so
       half of Cc can't be opened. An open top plate has no DC path, and
       ngspice finds a singular matrix on it.
     - high
     - Cc is two 2 x 1 arrays, ``XCC1`` and ``XCC2``, joined in the block.
       The ``cc_half_open`` patch puts ``XCC2``'s top plate on an open net in
       the netlist and leaves its met4 bus without its route in the layout.
       The configuration sets ``rshunt=1e12``.
     - ``cc_half_open_gbw`` and ``cc_half_open_pm`` on the extracted block.
       ``tests/test_opamp_layout.py`` builds the patched copy and runs
       signoff's LVS on it.
     - Covered. The patched copy matches its patched netlist in LVS. At
       commit 6b2c323 ``cc_half_open_gbw`` is caught at 19.8 MHz at ff_cold
       and ``cc_half_open_pm`` at 38.1 deg at ff_hot. At commit 424f0cb the
       phase margin missed without the fault, and ``cc_half_open_pm`` was
       listed until the re-sizing.
   * - 17
     - A quarter of M6's width must lie on the 5 nm grid, and the smaller
       cell moves M6's gate pad and drain bus, so a route to a fixed point
       would open M6's gate.
     - medium
     - The patch cuts M6 to a quarter of its width on the grid, 1.85 to
       0.46 um at the committed sizes. Every instance is placed from its
       cell's extent and every route ends on the pin that the primitive
       reports.
     - ``tests/test_opamp_layout.py`` builds the patched copy and runs
       signoff's LVS on it.
     - Covered. The patched copy builds and matches its patched netlist. At
       commit 6b2c323 the fault is caught at 52.2 deg at ff_hot.
   * - 18
     - M7's gate is driven only through the floating source and carries
       about 90 fF of gate. The plan's wiring budgets came from the
       feasibility design, and the sizing's loop model leaves out the pole
       at M7's gate.
     - medium
     - ``gusla wiring-budget`` set each node's budget on the committed
       netlist before routing. MB1, MB2 and M8 stand against M7's gate pad.
       The loop model holds the pole at M7's gate, and the floating source
       carries four units so that the pole stays far above the unity-gain
       frequency.
     - The wiring budget table and ``gusla nodes`` in the op-amp guide, and
       the loop bench at ff_cold and ff_hot on the extracted block.
     - Covered. At commit 424f0cb G7 held 24.2 fF against a budget of
       20 fF and the phase margin missed with 59.83 deg at ff_hot. After the
       re-sizing G7 holds 26.9 fF against 30 fF, and the phase margin is
       70.5 deg at ff_hot and 68.3 deg at the crossings (commit 6b2c323).
   * - 19
     - The damage scripts edited only a top cell's own shapes and
       ``gusla check`` classified only top cells, so on the block both
       stopped with an error. Several devices share one cell.
     - low
     - The scripts take the part (``pair``, ``mirror``), find its cell from
       the block's description, refuse a cell placed more than once and keep
       the hierarchy. ``gusla check`` descends into the block and names the
       instances that use a cell.
     - ``block_guard_ring_deleted`` and ``block_dummy_deleted``, and
       ``tests/test_check_block.py`` on a small block and on the drawn one.
     - Both faults are caught on the block, each finding naming its
       instance.
   * - 20
     - The sweep holds none of the op-amp's own cells, so the primitives'
       rows never measure the 52-strip Rz and Rb array.
     - low
     - The sweep gains every cell of the op-amp, written from the sizes file.
     - ``res_ratio``, ``mirror_ratio`` and ``pair_balance`` on the block's
       cells.
     - Covered. ``gusla sweep-cells`` writes the block's cells into the
       sweep, and at the sizes of commit 6b2c323 the 36-strip array
       ``res_w1p41_l10p5_rz6_rb30_d1``, the pair and the mirror met their
       rows in a scratch run of signoff on the new cells. The rows run in CI.
   * - 21
     - Once the layout is named, a fault is judged on its extracted row, and
       counts no catch on a row that fails without it. A fault build that
       remakes only the netlist would simulate the clean layout.
     - medium
     - Each fault's build remakes the layout as well, because ``gusla
       build`` writes both views. A fault whose row fails is listed.
     - The op-amp's ``[[fault]]`` entries.
     - Covered. At commit 6b2c323 all six faults are caught. At commit
       424f0cb ``m6_quarter_width`` and ``cc_half_open_pm`` were listed.
   * - 22
     - Naming the layout removes every ``/schematic`` item and computes the
       figure of merit, so their pending rows would fail CI.
     - medium
     - The same change removed those rows. The schematic's figures come from
       ``signoff sim ... --schematic``.
     - ``signoff run signoff/opamp.toml`` in CI.
     - Covered. No ``/schematic`` row or goal row is listed.
   * - 23
     - Re-sizing moves the finger widths that name the cells, so a damage
       script aimed at a cell name, a patch hunk for M6 and a test's instance
       count would stop applying.
     - low
     - The scripts find the part's cell from the block's description, the
       instance counts come from the netlist as well as by hand, and after a
       re-sizing the patch is remade and every fault run again.
     - ``tests/test_check_block.py``, ``tests/test_opamp_layout.py``
     - Covered. After the re-sizing of commit 18115c7 the M6 patch was
       remade, the counts checked and every fault run again, and the block
       faults' text no longer names a cell.
   * - 24
     - The node report was asked against budgets that the budget run did not
       set, and an extraction with wire resistance names a net's pieces
       ``NET__*``.
     - low
     - The budget run covers all six nodes, the report prints "none" where
       the sizing has no allowance and sums a net's pieces.
     - ``tests/test_nodes.py``, with a hand calculation of a met2 wire and a
       second simulation.
     - Covered.
   * - 25
     - The per-node report came only with the second layout task, so an
       over-budget route could land unnoticed.
     - low
     - ``gusla nodes`` came with the first layout task.
     - ``gusla nodes`` on the extracted block, in the op-amp guide.
     - Covered. At commit 210f875 TAIL, G6, G7 and LOAD are within their
       budgets. CZ and OUT are over, as the op-amp guide explains: 47 fF of
       CZ's is Cc's own, and OUT lies within the sizing's 100 fF.

Findings of the review of the mismatch rows
-------------------------------------------

After the layout was signed off, a run of its extraction at commit 72827f7
with 40 fixed-seed mismatch samples at each row's worst corner (``signoff
run`` on a scratch clone with the rows added, Gusla architecture, section The
op-amp under mismatch) found the rising slew under 5 V/us on 6 samples at
``ss_cold`` and the supply current over 80 uA on 5 at ``ff_hot``. The plan
then gained rows held under mismatch, the bias generator as a cell with its
own specification, and the hand-over views. Two reviews read it (Gusla design
review, section Review of the mismatch rows, the bias generator and the
hand-over views). The first read the plan and found cases 26 to 32, of which
26, 28 and 29 were checked by simulation before the plan was fixed. The
second read the four tasks and found cases 33 to 38, to which it gave no
severity. The figures of the failing cases are those of the review and of the
plan.

The project keeps the review's severities for 26 to 32. Those of 33 to 38 are
the project's own. It rates high a case that would fail CI at once or let a
dead part pass (33, 35 and 37), medium one that keeps a hand-over view from
being made (34), and low a gap in a document (36 and 38).

A cover that comes with the generator's cell or the hand-over views of
release 0.4 is entered as not built yet, and the work that builds it fills it
in. The other covers come with the mismatch rows of release 0.3, and their
figures are from ``signoff run signoff/opamp.toml`` at commit fecdb74 unless
a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 26
     - The start_up row passes a dead core. Without the injector at
       ``ss_cold``, PB stays at VDD and the bench pfet carries only leakage,
       which is also its final value. Its current is then within 1 % of its
       final value at once, and the row reads 0 us.
     - high
     - The start-up bench takes its target from the current at the
       conducting operating point, to which an operating point converges.
       It prints no figure when the transient does not reach that current.
     - Fault ``no_startup_injector`` against ``spec:start_up`` in the
       generator's configuration, and a test of the start-up bench on a core
       held off.
     - Not built yet. The start-up bench and the fault come with the
       generator's cell in release 0.4.
   * - 27
     - Area alone does not restore the rising slew. At ``ss_cold`` I5/Cc is
       about 7.5 V/us against 5.78 V/us measured. With the pfets on PB at
       nine times their area the slew kept a sigma of 7 %, its nominal fell to
       5.56 V/us, and 4.80 V/us was still reached on 40 samples. M12 and M15
       are unit fingers of M6 and M7, so their area cannot grow without more
       current.
     - high
     - A current budget of the rising slew and the supply current comes
       first. The nominal rising slew at ``ss_cold`` must then stand about
       2.5 sigma above 5 V/us on the extracted layout and at
       ``ss_cold_3v0``. Area goes where the budget points, or a smaller Cc
       is held against the phase-margin and GBW-ceiling mismatch rows.
     - The rows ``slew_rise_mismatch`` and ``supply_current_mismatch`` of
       ``signoff run signoff/opamp.toml``. ``gusla current-budget`` and its
       comparison with the 40-sample Monte Carlo, tested in
       ``tests/test_current_budget.py``.
     - Met. The worst samples are 5.61 V/us at ``ss_cold`` and 74.9 uA at
       ``ff_hot``. The extracted rising slew at ``ss_cold`` is 6.20 V/us, 4.4
       sigma of its 40 samples above 5 V/us, and 6.07 V/us at
       ``ss_cold_3v0``. The budget pointed at MC1, and the pfets on PB went to
       L 6 um (the op-amp guide, section Under mismatch).
   * - 28
     - The line row at 5 %/V fails on the plan's own probe, with 5.2 %/V at
       ``ss_cold`` with the core pfets at l 6 um and 5.8 %/V at l 10 um. A
       bench pfet whose drain is tied to a fixed voltage from VSS adds its
       own output conductance of 2 to 21 %/V.
     - high
     - The bench pfet's drain is held 1.5 V below VDD. The binding limit is
       8 %/V, which the longer core meets, and a stretch row of 2 %/V shows
       what a cascoded core reaches.
     - The generator's line bench at the seven corners and at the crossings.
     - Not built yet. The line bench comes with the generator's cell in
       release 0.4.
   * - 29
     - Under mismatch the power-up bench calls a working die dead. It prints
       its figure only when the output lies within 0.2 V of its expected
       level, which at a gain of 30 allows 6.7 mV of offset. About 2 % of dies
       carry more, so a set of 40 samples holds such a die with a probability
       near 55 %. The worst sample of 300, -8.85 mV, puts the output 0.27 V
       off.
     - high
     - The bench judges a working amplifier by its gain, between two
       operating points 20 mV apart at the input, placed as case 35 corrects.
     - ``power_up_mismatch``, ramps of 1 us and 100 us at ``ss_hot``, in
       ``signoff run signoff/opamp.toml``. ``tests/test_bench_powerup.py``,
       whose macromodels of +9 mV and -9 mV offset, with gain falling 0.3 V
       from each rail, must be judged live and a dead one dead.
     - Met. ``power_up_mismatch`` gives 4.03 us at ``ss_hot`` on the 1 us
       ramp, and every sample prints a figure. The old bench called sample 8
       of 40 dead on the schematic of the sizes of commit 269d0c2, 0.21 V
       off.
   * - 30
     - No release can be cut under the release rule, because the pending list
       holds every part not yet built, the variants after 0.4 included, and
       the noise row has no record of three attempts.
     - medium
     - None for the rule, which stands. The numbered releases are milestones
       of the guide, and the first release is cut when the list holds nothing
       but out-of-reach rows. The noise row gets its three recorded attempts.
     - ``signoff/pending``, printed by every CI run. The noise row's three
       recorded attempts in the op-amp guide.
     - CI prints ``signoff/pending`` on every run, and the list holds both
       variants, so no release can be cut yet. The noise row's three attempts
       are recorded in the op-amp guide, section Stretch-row attempts.
   * - 31
     - ``power_up_mismatch`` was placed at ``ss_cold``, but the longest
       power-up of the extracted layout is at ``ss_hot`` on the 1 us ramp.
     - low
     - The row is at ``ss_hot``. The generator's own ``start_up_mismatch``
       row stays at ``ss_cold`` on the 1 ms ramp.
     - ``power_up_mismatch`` at ``ss_hot`` in the op-amp's configuration.
       The generator's ``start_up_mismatch`` row.
     - ``power_up_mismatch`` is met at ``ss_hot``, 4.03 us at worst.
       ``start_up_mismatch`` is not built yet and comes with the generator's
       cell in release 0.4.
   * - 32
     - A symbol that points at ``build/spice/opamp.spice`` finds nothing in a
       fresh checkout.
     - low
     - The symbol names the netlist file that is handed over with it.
     - The xschem testbench, netlisted from a clean clone.
     - Not built yet. The testbench comes with the xschem symbols in release
       0.4.
   * - 33
     - Copying the locked mismatch rows fails pytest at once. The recorded run
       that the report tests load has no mismatch rows, and the report
       refuses a configuration's binding row without a value. Tests that call
       ``signoff sim`` on the configuration also start running every mismatch
       row's 40 samples.
     - high
     - The recorded run is recorded again from the first run with the
       mismatch rows, a test of its sample rows is added, and the tests'
       ``signoff sim`` calls pass ``--samples 0``.
     - The recorded run in ``tests/data/report/opamp_run/``, recorded again
       from a run with the mismatch rows, and its test of the sample rows in
       ``tests/test_report.py``. The tests' ``signoff sim`` calls pass
       ``--samples 0``.
     - Done at commit ddc1743. The recorded run is the first run with the
       rows, at commit 72827f7, and its test reads 40 samples of every row at
       its corner.
   * - 34
     - A datasheet that refuses every run but SIGNOFF PASS can never be made
       while a row stands open with its attempts, and then cannot say plainly
       that the row is unmet.
     - medium
     - SIGNOFF OPEN is accepted when every failed item is on the pending
       list, and the datasheet lists each such row as unmet ahead of its
       tables. FAIL, ERROR and PARTIAL are refused.
     - The datasheet and its tests.
     - Not built yet. The datasheet comes with the hand-over views in release
       0.4.
   * - 35
     - The power-up gain check as first written took its second point 20 mV
       higher. That puts a working die with +9 mV of offset at 3.12 V, past
       the 0.3 V swing that the specification guarantees, so it would be
       judged dead. At the 3.0 V crossings even a nominal die would be.
     - high
     - The second point is 20 mV below the first, with the input at the
       reference, so both points stay within 0.9 V of half the supply. The
       test models lose their gain 0.3 V from each rail.
     - ``power_up_mismatch``, ramps of 1 us and 100 us at ``ss_hot``, in
       ``signoff run signoff/opamp.toml``. ``tests/test_bench_powerup.py``,
       whose macromodels of +9 mV and -9 mV offset, with gain falling 0.3 V
       from each rail, must be judged live and a dead one dead.
     - Met. The bench's test runs the +9 mV and -9 mV models live at 3.0 V.
       A scratch copy of the bench with its second point 20 mV higher judged
       the +9 mV model dead at 3.0 V.
   * - 36
     - The crossings come from another configuration, so the files of one run
       cannot give them to the datasheet.
     - low
     - The datasheet reads the block's run and its crossings' run, names
       both, and refuses when either is missing.
     - The datasheet and its test of a refusal when either run is missing.
     - Not built yet. The datasheet comes with the hand-over views in release
       0.4.
   * - 37
     - On the 1 ms ramp the core conducts before the ramp ends, so every
       mismatch sample prints ``settle_us`` = 0, and signoff refuses a samples
       row whose runs all print the same values.
     - high
     - The start-up bench also prints the bench pfet's final current.
     - The generator's start-up bench and its ``start_up_mismatch`` row.
     - Not built yet. The start-up bench comes with the generator's cell in
       release 0.4.
   * - 38
     - The project's review table would cite tests of later work as if they
       existed.
     - low
     - Such a cover is entered as not built yet, and the work that builds it
       fills it in.
     - This table, where each later cover is entered as not built yet.
     - Covered. Cases 26, 28, 31, 32, 34, 36 and 37 enter their covers of
       release 0.4 as not built yet.
   * - 39
     - The guide gave no input range, named no network for its distortion
       figure and left out the supply rejection at 3.0 V.
     - low
     - The guide states all three.
     - The op-amp guide, sections The circuit, Distortion and Supply
       rejection.
     - Done.
