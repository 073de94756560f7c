* Test-only op-amp whose only noise is a resistor in series with INP
* A noiseless gain of 1e6 amplifies INP after a 10 kOhm resistor, which draws no current, so in
* unity gain the input noise is that resistor's sqrt(4kTR), 12.87 nV/rtHz at 27 C. The 100 Ohm
* output resistance and the bench's 5 pF load set a pole at 318 MHz, and the loop gain divides the
* output resistance's own noise by 1e6.
.subckt opamp VDD VSS INP INN OUT
.param rnoise=1e4
Rnoise INP inner {rnoise}
Eamplifier drive VSS inner INN 1e6
Rout drive OUT 100
.ends
