* Test-only op-amp with a -9 mV input offset and a swing that ends 0.3 V inside each rail
* It is opamp_saturating_offset_positive.spice with an offset of -9 mV, so it sits near 30 x 11 mV =
* 0.33 V above half the supply at the bench's first operating point and 0.27 V below it at the
* second.
.subckt opamp VDD VSS INP INN OUT
.param offset=-9e-3
Voffset shifted INP {offset}
Bswing swing VSS V = max((V(VDD, VSS)/2 - 0.3)/sqrt(0.9), 1m)
Bdrive drive VSS V = V(VDD, VSS)/2 + V(swing, VSS)*tanh(1e4*V(shifted, INN)/V(swing, VSS))
Rpole drive inner 1Meg
Cpole inner VSS 10p
Eout OUT VSS inner VSS 1
.ends
