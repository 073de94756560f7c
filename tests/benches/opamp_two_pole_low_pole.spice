* Test-only two-pole op-amp model with a low second pole
* The first stage is that of opamp_two_pole.spice. The second stage has 0.5 mS and 4 k, the
* same gain of 2, so the bench's 5 pF load puts the second pole at 7.96 MHz, near the
* unity-gain frequency, and the phase margin falls to about 52 degrees.
.subckt opamp VDD VSS INP INN OUT
.param gm1=2.5e-05 c1=1e-12 r1=2e+08 gm2=0.0005 ro=4000
Gfirst VSS first INP INN {gm1}
Cfirst first VSS {c1}
Rfirst first VSS {r1}
Gsecond VSS OUT first VSS {gm2}
Rout OUT VSS {ro}
.ends
