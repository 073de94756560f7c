* Test-only op-amp with a dead output stage
* Only 100 GOhm leaks reach the output, so the feedback network holds it at its reference.
.subckt opamp VDD VSS INP INN OUT
Rhigh VDD OUT 100G
Rlow OUT VSS 100G
.ends
