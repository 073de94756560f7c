* Test-only op-amp whose only noise is a resistor behind a gain of 10
* A noiseless first stage amplifies INP - INN by 10, then a 40 kOhm resistor, which draws no
* current, feeds a noiseless second stage of gain 1e5. Referred to the input, the resistor's
* sqrt(4kTR) of 25.75 nV/rtHz at 27 C is divided by the first stage's gain, to 2.575 nV/rtHz.
.subckt opamp VDD VSS INP INN OUT
.param first=10 rnoise=4e4
Efirst first VSS INP INN {first}
Rnoise first inner {rnoise}
Esecond drive VSS inner VSS 1e5
Rout drive OUT 100
.ends
