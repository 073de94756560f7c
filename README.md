# Gusla

Gusla is a Python library of typed layout primitives for SKY130 thick-oxide analog design. It uses the g5v0d10v5 transistors at 3.3 V, the MIM capacitor cap_mim_m3_1 and the poly resistor res_high_po. Each primitive is a frozen dataclass, and its one description writes the SPICE subcircuit, the GDS and the LEF, so the three views of a cell always agree. The two-stage Miller op-amp with a constant-gm bias is built from these primitives.

## Set-up

You need these tools on your PATH.

| Tool | Needed |
|---|---|
| signoff | now |
| ngspice | now |
| Magic 8.3 | now |
| Netgen | now |
| KLayout | now |
| OpenVAF | later, for the op-amp's Verilog-A model |
| xschem | later, for the op-amp's symbol and schematic |

Besides these, you need only make and `python3` with its venv module. The Python packages numpy, scipy, matplotlib, klayout, pytest and jinja2 are installed by make into the virtual environment `.venv` in your checkout.

Build every layout and netlist from source, then run the tests and the sign-off.

```
make
make test
```

The first `make` creates `.venv` and installs Gusla into it. It does so again whenever `pyproject.toml` changes.

## Sign-off

`make test` runs pytest, then `signoff run signoff/primitives.toml`, `signoff run signoff/opamp.toml` and `signoff run signoff/opamp_crossings.toml`, and prints the list `signoff/pending` at the end of every run. It fails when pytest or any signoff run fails.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list `signoff/pending`, and signoff still exits with 0. SIGNOFF FAIL and SIGNOFF ERROR make `make test` fail.

## Primitives

Every primitive checks its fields when you create it. A size that the kit does not allow raises `ValueError` naming the field, its value and the allowed range.

| Primitive | Source | Fields | Ports |
|---|---|---|---|
| `Mos` | gusla/primitives/mos.py | type (nfet or pfet), w, l, fingers | D G S B |
| `GuardRing` | gusla/primitives/guardring.py | type (ptap or ntap), inner_width, inner_height | B |
| `DiffPair` | gusla/primitives/diffpair.py | type, w, l, fingers a side (even), dummies at each end | D1 D2 G1 G2 S B |
| `Mirror` | gusla/primitives/mirror.py | type, w, l, ratio m:n in unit fingers, dummies at each end | DIN DOUT S B |
| `MimArray` | gusla/primitives/mim.py | unit w and l, rows, columns, capacitors as (name, units) pairs, ring of dummies | NAME_TOP NAME_BOTTOM of each capacitor |
| `ResistorArray` | gusla/primitives/resistor.py | strip w (a kit width), l, resistors as (name, units) pairs, dummies at each end | NAME1 NAME2 of each resistor, B |

Sizes are in um.

## Using the primitives from Python

You describe a cell by creating its primitive, and `write` puts its three views under a folder. Equal fields give the same cell name and the same bytes, so you can describe a cell wherever you need it.

A transistor of four fingers in its guard ring:

```python
from gusla.primitives.mos import Mos

leg = Mos("nfet", w=2, l=3, fingers=4)
leg.write("build")    # build/spice/nfet_w2_l3_f4.spice, build/gds/..., build/lef/...
```

A lone ptap ring around an inner area of 20 x 10 um:

```python
from gusla.primitives.guardring import GuardRing

ring = GuardRing("ptap", inner_width=20, inner_height=10)
print(ring.name, ring.ports)    # ptap_ring_w20_h10 ('B',)
```

The op-amp's input pair, four fingers a side in common centroid:

```python
from gusla.primitives.diffpair import DiffPair

pair = DiffPair("pfet", w=7, l=4, fingers=4)
print(pair.spice())    # the subcircuit pfet_pair_w7_l4_f4_d1 D1 D2 G1 G2 S B
```

A 1:4 current mirror:

```python
from gusla.primitives.mirror import Mirror

mirror = Mirror("nfet", w=2, l=1, ratio=(1, 4))
gds = mirror.gds()    # the GDS bytes of nfet_mirror_w2_l1_r1to4_d1
```

A matched MIM array of two capacitors of four 10 x 10 um units, in its ring of dummies:

```python
from gusla.primitives.mim import MimArray

coupling = MimArray(w=10, l=10, rows=2, columns=4, capacitors=(("A", 4), ("B", 4)), ring=True)
print(coupling.ports)    # ('A_TOP', 'A_BOTTOM', 'B_TOP', 'B_BOTTOM')
```

The op-amp's shared resistor array, a nulling resistor RZ of 4 units and a bias resistor RB of 20:

```python
from gusla.primitives.resistor import ResistorArray

shared = ResistorArray(w=1.41, l=10, resistors=(("RZ", 4), ("RB", 20)))
print(shared.lef())    # the abstract of res_w1p41_l10_rz4_rb20_d1
```

A description that the kit or the drawing does not allow raises `ValueError` before anything is written:

```python
from gusla.primitives.resistor import ResistorArray

ResistorArray(w=1.0, l=10, resistors=(("R", 2),))
# ValueError: w = 1.0 is a resistor width the kit does not have: allowed 0.35, 0.69, 1.41, 2.85, 5.73 um
```

## Views

`make` writes three views of every cell. The cell name comes from the fields, for example `nfet_w0p42_l0p5_f2` for an nfet of w 0.42 um, l 0.5 um and two fingers, `pfet_pair_w7_l4_f4_d1` for a pfet pair of four fingers a side and one dummy at each end, `nfet_mirror_w4_l2_r1to4_d1` for an nfet mirror of ratio 1:4, `mim_w10_l10_2x4_a4_b4_ring` for a matched MIM array and `res_w1p41_l10_rz4_rb20_d1` for a resistor array.

| View | File |
|---|---|
| SPICE subcircuit | build/spice/NAME.spice |
| Layout | build/gds/NAME.gds |
| Abstract | build/lef/NAME.lef |

`make pictures` draws a PNG of every cell and of the op-amp into build/pictures, in the kit's KLayout colours. The drawing of each primitive is described in doc/primitives.rst.

The cells that are built and signed off are the sweep in `tests/cases/primitives.toml`. To add a cell, add it to the sweep above its generated part. That part, at the end of the file, holds every cell that the op-amp instantiates, and `make sweep` (`gusla sweep-cells`) writes it from the committed sizes file, with the 1 x 1 array of Cc's unit that the MIM bench compares Cc's arrays with. It leaves out a cell that the part above already holds, so that the sweep lists each cell once, and it refuses sizes that a primitive refuses, naming the part of the sizes file, without writing anything. `gusla build` generates `signoff/primitives.toml` from the sweep, so you never edit that file by hand. `make clean` removes build/.

## Benches

The benches in `benches/` are ngspice decks that signoff runs on the extracted cells at each corner of the specification. `benches/make_decks.py` types them out from the sweep, one block for each cell. After you change the sweep or run `gusla size`, run `make decks`, which runs `make sweep` first, and commit the sweep and the decks together.

| Bench | Figure | What it measures |
|---|---|---|
| benches/diffpair.sp | imbalance_pct | difference of the two drain currents of every pair as a percentage of their mean, gates at one voltage and drains at another |
| benches/mirror.sp | ratio_error_pct | error of every mirror's output current against n/m times its input current, both drains at one voltage |
| benches/mim.sp | ratio_error_pct | error of every MIM array's capacitance against its unit count times the 1 x 1 array of the same unit size, for its worse capacitor |
| benches/resarray.sp | ratio_error_pct | error of every resistor array's resistance against its unit count times the first unit of the array, for its worse resistor |

## Layout check

`gusla check build/gds/*.gds` reports every transistor outside a closed tap ring of its body type, every pair, mirror or resistor row that does not end in dummies, and every matched MIM array whose ring of dummy units has a gap. It exits with 1 on a finding and 2 on a file or cell that it cannot read or classify. On a block such as `build/gds/opamp.gds` it checks every cell that the block places, names the instances that use a cell with a finding, and reports any gate drawn in the block's own top cell.

## Sizing

`gusla size` sizes the two-stage Miller op-amp on gm/ID tables of the kit's thick-oxide transistors and on the kit's own MIM and res_high_po corners. It prints every device's width, length and current, Cc, Rz and Rb, and the predicted figures at the seven corners of the specification and at its crossings. Then it writes the device sizes to `gusla/blocks/opamp_sizes.toml`, which you commit. It writes nothing and exits with 1 when a predicted figure misses a limit.

| Command | What it does |
|---|---|
| `make gmid` | sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 in ngspice and writes the 540 tables of `data/gmid/`, which are committed |
| `.venv/bin/gusla plot-gmid` | draws the tables of each device against L and against the corners into `build/gmid/plots/` |
| `.venv/bin/gusla size` | sizes the op-amp and writes `gusla/blocks/opamp_sizes.toml` |

The sizes file is generated, so never edit it by hand. Change the sizing in `gusla/sizing/opamp.py` and run `gusla size` again. `gusla/sizing/miller.py` holds the reference's hand procedure, which reproduces the printed results of the lesson Operational amplifier design. doc/sizing.rst describes the tables, the procedure and the predictions.

```python
from gusla.sizing.gmid import table

point = table("pfet", "tt", 27, 1, 2).at("gm_id_per_v", 10.7)   # type, process, temp, L, VDS
print(point["vgs_v"], point["id_w_a_per_um"], point["gm_gds"])
```

## Op-amp

`gusla build` also writes the op-amp's netlist, the subcircuit `opamp` with the ports `VDD VSS INP INN OUT`, to `build/spice/opamp.spice`, its layout to `build/gds/opamp.gds` and its LEF to `build/lef/opamp.lef`, all from the committed sizes file. Its devices are instances of the primitives, and its constant-gm bias generator is the subcircuit `cgm_bias`. The layout's top cell holds one instance of every primitive cell that the netlist calls and the wiring between them, which `gusla/route.py` draws. `make` also sizes the op-amp again into `build/sizes/opamp_sizes.toml`, and the sign-off holds the committed sizes file to it. doc/opamp.rst describes the circuit, its devices and its measured figures.

| Command | What it does |
|---|---|
| `.venv/bin/gusla build --sizes FILE` | writes the op-amp's netlist and layout from another sizes file |
| `.venv/bin/gusla check-netlist FILE...` | refuses any ideal element (an R, C, L, V, I, E, F, G, H or B line) and any `m=` on a subcircuit of the project's own, and names the line |
| `signoff run signoff/opamp.toml` | runs DRC, LVS and extraction on the op-amp's layout and its benches on the extracted netlist at the seven corners of the specification, holds them to its limits and plants its six faults |
| `.venv/bin/gusla nodes` | prints the capacitance of each node of the wiring budget in `build/extracted/opamp.spice`, which `signoff extract signoff/opamp.toml opamp` writes, against its budget |
| `.venv/bin/gusla report` | prints the worst value of each row over the corners of the last sign-off run, with the worst phase margin and the least swing |
| `make crossings` | runs `signoff run signoff/opamp_crossings.toml`, the same rows on the extracted layout at the crossings of the specification's ranges, which `make test` runs too |
| `make mc` | runs the offset bench on 300 mismatch samples outside CI and writes `doc/offset_mc.md` |
| `make offset-budget` | puts 1 mV on each device's gate in turn, runs the offset bench at tt and prints each device's share of the offset sigma |
| `make current-budget` | puts 1 mV on each device's gate in turn, runs the supply bench at ff_hot and the step bench at ss_cold and prints each device's and each group's share of the sigma of the supply current and the rising slew |
| `make supply-paths` | moves one group of instances at a time onto a rippled supply and prints each group's part of the supply rejection at 1 kHz |
| `make wiring-budget` | adds 25 and 50 fF on each node of the wiring budget in turn, runs the loop and step benches and prints each node's budget |
| `make spacing` | places two cells at several gaps and runs signoff's DRC on them, for the spacings of the floorplan |

The op-amp's benches are ngspice decks in `benches/`. Each takes its supply from `{vdd}`, loads the output with 5 pF and holds the input common mode at half the supply.

| Bench | Figures | What it measures |
|---|---|---|
| benches/loop.sp | dc_gain_db, gbw_mhz, pm_deg | loop gain in unity feedback by Middlebrook's double injection |
| benches/step.sp | slew_rise_v_per_us, slew_fall_v_per_us | a 1 V step in unity gain and back, 20 to 80 % of each edge |
| benches/swing.sp | low_margin_v, high_margin_v | distance from each rail to where the open-loop gain falls to 60 dB |
| benches/supply.sp | idd_ua | quiescent current from VDD, bias generator included |
| benches/powerup.sp | settle_us | settling of a gain of 30 after VDD ramps up in `{ramp}`, for an amplifier whose output moves 0.6 V within 10 % when INP drops 20 mV to the reference |
| benches/offset.sp | vos_mv | signed input offset in unity gain, on 40 mismatch samples at tt |
| benches/psrr.sp | vdd_1khz_db, vss_1khz_db | rejection of a 1 kHz ripple on each supply in unity gain |
| benches/noise.sp | input_nv_per_rthz_1khz | input-referred noise density at 1 kHz in unity gain |
| benches/thd.sp | thd_db | distortion of a 2 Vpp, 1 kHz output in a gain of 30 |

The first five benches feed the binding rows. The last four feed the stretch rows, which signoff prints and which gate nothing. An unmet stretch row is listed in `signoff/pending` as `gusla:stretch:ROW`.

On the extracted layout every binding row is met at the seven corners, and on 40 fixed-seed mismatch samples at its worst corner, and every fault is caught, so `signoff run signoff/opamp.toml` ends with SIGNOFF PASS. Only its stretch rows for offset and noise stay listed in `signoff/pending`, where they gate nothing.
