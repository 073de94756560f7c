# Gusla

Gusla is a Python library of typed layout primitives for SKY130 thick-oxide analog design. It uses the g5v0d10v5 transistors at 3.3 V, the MIM capacitor cap_mim_m3_1 and the poly resistor res_high_po. Each primitive is a frozen dataclass, and its one description writes the SPICE subcircuit, the GDS and the LEF, so the three views of a cell always agree. The two-stage Miller op-amp with a constant-gm bias is built on these primitives later.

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

Besides these, you need only make and `python3` with its venv module. The Python packages numpy, scipy, klayout, pytest and jinja2 are installed by make into the virtual environment `.venv` in your checkout.

Build every layout and netlist from source, then run the tests and the sign-off.

```
make
make test
```

The first `make` creates `.venv` and installs Gusla into it. It does so again whenever `pyproject.toml` changes.

## Sign-off

`make test` runs pytest and then `signoff run signoff/primitives.toml`, and prints the list `signoff/pending` at the end of every run. It fails when pytest or signoff fails.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list `signoff/pending`, and signoff still exits with 0. SIGNOFF FAIL and SIGNOFF ERROR make `make test` fail.

## Primitives

Every primitive checks its fields when you create it. A size that the kit does not allow raises `ValueError` naming the field, its value and the allowed range.

| Primitive | Source | Fields | Ports |
|---|---|---|---|
| `Mos` | gusla/primitives/mos.py | type (nfet or pfet), w, l, fingers | D G S B |
| `GuardRing` | gusla/primitives/guardring.py | type (ptap or ntap), inner_width, inner_height | B |
| `DiffPair` | gusla/primitives/diffpair.py | type, w, l, fingers a side (even), dummies at each end | D1 D2 G1 G2 S B |
| `Mirror` | gusla/primitives/mirror.py | type, w, l, ratio m:n in unit fingers, dummies at each end | DIN DOUT S B |

Sizes are in um.

## Views

`make` writes three views of every cell. The cell name comes from the fields, for example `nfet_w0p42_l0p5_f2` for an nfet of w 0.42 um, l 0.5 um and two fingers, `pfet_pair_w7_l4_f4_d1` for a pfet pair of four fingers a side and one dummy at each end, and `nfet_mirror_w4_l2_r1to4_d1` for an nfet mirror of ratio 1:4.

| View | File |
|---|---|
| SPICE subcircuit | build/spice/NAME.spice |
| Layout | build/gds/NAME.gds |
| Abstract | build/lef/NAME.lef |

`make pictures` draws a PNG of every cell into build/pictures, in the kit's KLayout colours. The drawing of each primitive is described in doc/primitives.rst.

The cells that are built and signed off are the sweep in `tests/cases/primitives.toml`. To add a cell, add it to the sweep. `gusla build` generates `signoff/primitives.toml` from the sweep, so you never edit that file by hand. `make clean` removes build/.

## Benches

The benches in `benches/` are ngspice decks that signoff runs on the extracted cells at each corner of the specification. `benches/make_decks.py` types them out from the sweep, one block for each cell. After you change the sweep, run `make decks` and commit the decks with it.

| Bench | Figure | What it measures |
|---|---|---|
| benches/diffpair.sp | imbalance_pct | difference of the two drain currents of every pair as a percentage of their mean, gates at one voltage and drains at another |
| benches/mirror.sp | ratio_error_pct | error of every mirror's output current against n/m times its input current, both drains at one voltage |

## Layout check

`gusla check build/gds/*.gds` reports every transistor outside a closed tap ring of its body type and every pair or mirror row that does not end in dummies. It exits with 1 on a finding and 2 on a file or cell that it cannot read or classify.
