* Test-only op-amp with no output stage
* Nothing drives OUT, so ngspice finds no DC path there and falls back on its transient operating
* point, and no ripple reaches OUT. The bench prints no rejection.
.subckt opamp VDD VSS INP INN OUT
Rsupply VDD VSS 82.5k
.ends
