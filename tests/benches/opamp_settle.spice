* Test-only op-amp with first-order settling
* A 1 mS transconductance drives 100 pF, an integrator followed by an ideal output buffer, live
* from 0 V of supply. In a non-inverting gain of 30 the loop follows its operating point with a
* time constant of 30 x 100 pF / 1 mS = 3 us.
.subckt opamp VDD VSS INP INN OUT
Gdrive VSS inner INP INN 1m
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
