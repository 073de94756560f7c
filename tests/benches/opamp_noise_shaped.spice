* Test-only op-amp whose input noise falls above 995 Hz
* A 4 nF capacitor across the 40 kOhm input resistor shunts its noise, so the open-circuit noise
* at the amplifier's input is sqrt(4kTR) / |1 + j f/fp| with fp = 1/(2 pi R C) = 994.7 Hz, while
* the signal, which draws no current, passes whole. At 1 kHz the input noise is 0.705 times the
* resistor's 25.75 nV/rtHz at 27 C, and at 10 Hz or 10 kHz it is far from that.
.subckt opamp VDD VSS INP INN OUT
.param rnoise=4e4 cshunt=4e-9
Rnoise INP inner {rnoise}
Cshunt INP inner {cshunt}
Eamplifier drive VSS inner INN 1e6
Rout drive OUT 100
.ends
