* Test-only op-amp with no output stage
* Nothing drives OUT, so ngspice finds no DC path there and falls back on its transient operating
* point, which leaves OUT at 0 V. The output does not follow INP, so the bench prints no offset.
.subckt opamp VDD VSS INP INN OUT
Rsupply VDD VSS 82.5k
.ends
