* Test-only op-amp that rejects VSS perfectly
* The supply-coupled model with no path from VSS (k = 0), so VSS's ripple leaves no AC at OUT and
* its rejection is infinite. The bench prints 52.56 dB for VDD and no VSS figure.
.subckt opamp VDD VSS INP INN OUT
.param gm1=1e-4 r1=1e6 gm2=1e-2 ro=1e3 rsense=1e6 kdd=3.333333333e-3 cdd=1.591549431e-10 kss=0 css=1.591549431e-16

* Filter each supply through its pole
* Sense the supplies from ground, so that each one reaches the input alone.
Gvddsense 0 vddsense VDD 0 {1/rsense}
Rvddsense vddsense 0 {rsense}
Cvddsense vddsense 0 {cdd}
Gvsssense 0 vsssense VSS 0 {1/rsense}
Rvsssense vsssense 0 {rsense}
Cvsssense vsssense 0 {css}

* Amplify the input and the supplies' share
Gfirst 0 first INP INN {gm1}
Gvdd 0 first vddsense 0 {gm1*kdd}
Gvss 0 first vsssense 0 {gm1*kss}
Rfirst first 0 {r1}
Gsecond 0 OUT first 0 {gm2}
Rout OUT 0 {ro}
.ends
