* Test-only two-pole op-amp model
* A 25 uS stage into 1 pF and 200 Meg gives a gain of 5000 and a first pole at 796 Hz. A 2 mS
* stage with 1 k output resistance, a gain of 2, drives OUT, so the DC gain is 80 dB, the
* gain-bandwidth product 7.96 MHz, and the bench's 5 pF load sets the second pole at 31.8 MHz.
.subckt opamp VDD VSS INP INN OUT
.param gm1=2.5e-05 c1=1e-12 r1=2e+08 gm2=0.002 ro=1000
Gfirst VSS first INP INN {gm1}
Cfirst first VSS {c1}
Rfirst first VSS {r1}
Gsecond VSS OUT first VSS {gm2}
Rout OUT VSS {ro}
.ends
