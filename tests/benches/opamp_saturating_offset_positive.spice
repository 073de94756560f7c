* Test-only op-amp with a +9 mV input offset and a swing that ends 0.3 V inside each rail
* A 9 mV source in series with INP puts the offset at the input. The drive is half the supply
* plus S tanh(u/S), with u = 1e4 (V(INP) - V(INN) + 9 mV) and S = (VDD/2 - 0.3 V)/sqrt(0.9), so
* the gain 1e4 sech^2 falls to 60 dB 0.3 V inside each rail, the specification's limit for the
* swing. S is held at 1 mV while VDD is below 0.6 V. The output follows the drive through 1 MOhm
* into 10 pF, so it slews toward a saturated drive with 10 us, and in a non-inverting gain of 30
* the loop settles with a time constant near 10 us x 30/1e4 = 30 ns. It sits near
* 30 x 29 mV = 0.87 V above half the supply at the bench's first operating point and near 0.27 V
* above it at the second.
.subckt opamp VDD VSS INP INN OUT
.param offset=9e-3
Voffset shifted INP {offset}
Bswing swing VSS V = max((V(VDD, VSS)/2 - 0.3)/sqrt(0.9), 1m)
Bdrive drive VSS V = V(VDD, VSS)/2 + V(swing, VSS)*tanh(1e4*V(shifted, INN)/V(swing, VSS))
Rpole drive inner 1Meg
Cpole inner VSS 10p
Eout OUT VSS inner VSS 1
.ends
