* Test-only op-amp with fast first-order settling
* It is opamp_settle.spice with a 10 mS transconductance, so in a non-inverting gain of 30 the loop
* follows its operating point with a time constant of 30 x 100 pF / 10 mS = 0.3 us.
.subckt opamp VDD VSS INP INN OUT
Gdrive VSS inner INP INN 10m
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
