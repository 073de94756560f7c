* Test-only amplifier with a gain of 3 that ignores INN
* OUT follows three times INP's swing about half the supply, taken after a 10 kOhm resistor that
* draws no current, so the output noise is three times the input noise and a bench that prints the
* output's density reads 3 times too high. Referred to the input, the 10 Ohm output resistance
* adds 4kT x 10 Ohm / 3^2, so the input density is sqrt(4kT (10 kOhm + 10 Ohm / 9)), 12.875 nV/rtHz
* at 27 C.
.subckt opamp VDD VSS INP INN OUT
.param rnoise=1e4 gain=3 rout=10
Rnoise INP inner {rnoise}
Bamplifier drive VSS v = 0.5*v(VDD,VSS) + gain*(v(inner,VSS) - 0.5*v(VDD,VSS))
Rout drive OUT {rout}
.ends
