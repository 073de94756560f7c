* Test-only two-pole op-amp model whose loop gain stays above 1 up to 1 GHz
* A 25 uS stage into 1 fF gives a 7.96 GHz gain-bandwidth product, and 10 ohm behind the
* bench's 5 pF puts the second pole at 3.18 GHz, so the loop gain never crosses 1 in the
* bench's sweep and the bench must print no phase margin.
.subckt opamp VDD VSS INP INN OUT
.param gm1=2.5e-05 c1=1e-15 r1=2e+08 gm2=0.2 ro=10
Gfirst VSS first INP INN {gm1}
Cfirst first VSS {c1}
Rfirst first VSS {r1}
Gsecond VSS OUT first VSS {gm2}
Rout OUT VSS {ro}
.ends
