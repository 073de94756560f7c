* Test-only op-amp whose output rests at VDD
* The output follows VDD in the operating point and the transient alike, as a latched output stage.
.subckt opamp VDD VSS INP INN OUT
Eout OUT VSS VDD VSS 1
.ends
