* Test-only op-amp with a dead output held at the middle
* Only two 100 GOhm leaks reach the output, so in unity gain it sits at half the supply, on INP,
* and would read as no offset at all. The output does not follow INP, so the bench prints none.
.subckt opamp VDD VSS INP INN OUT
Rhigh VDD OUT 100G
Rlow OUT VSS 100G
.ends
