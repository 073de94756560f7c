* Test-only op-amp whose total noise power is negative
* A -20 kOhm resistor in series with a 10 kOhm one gives -4kT x 10 kOhm of noise power at the
* input, as a device with negative thermal noise would, so ngspice reports the density as NaN.
.subckt opamp VDD VSS INP INN OUT
.param rnoise=1e4 rnegative=-2e4
Rnoise INP middle {rnoise}
Rnegative middle inner {rnegative}
Eamplifier drive VSS inner INN 1e6
Rout drive OUT 100
.ends
