* Test-only op-amp with no input offset and a swing that ends 0.3 V inside each rail
* It is opamp_saturating_offset_positive.spice with no offset, so it sits near 0.6 V above half the
* supply at the bench's first operating point and at half the supply at the second.
.subckt opamp VDD VSS INP INN OUT
.param offset=0
Voffset shifted INP {offset}
Bswing swing VSS V = max((V(VDD, VSS)/2 - 0.3)/sqrt(0.9), 1m)
Bdrive drive VSS V = V(VDD, VSS)/2 + V(swing, VSS)*tanh(1e4*V(shifted, INN)/V(swing, VSS))
Rpole drive inner 1Meg
Cpole inner VSS 10p
Eout OUT VSS inner VSS 1
.ends
