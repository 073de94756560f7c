* Test-only op-amp whose input sees the supplies
* A 100 uS stage into 1 MOhm (gain 100) drives a 10 mS stage into a 1 kOhm output resistance
* (gain 10), both about ground, so the DC gain A is 1000 and the bench's 5 pF load puts the output
* pole at 31.8 MHz. Each supply adds k of its voltage to the input through its own pole: VDD
* 1/300 through a pole at 1 kHz, VSS -1/3000 through a pole at 1 GHz. In unity gain the output
* carries k A/(1 + A) of each ripple, so the bench reads 49.54 + 3.01 + 0.01 = 52.56 dB for VDD
* and 69.54 + 0.01 = 69.55 dB for VSS at 1 kHz.
.subckt opamp VDD VSS INP INN OUT
.param gm1=1e-4 r1=1e6 gm2=1e-2 ro=1e3 rsense=1e6 kdd=3.333333333e-3 cdd=1.591549431e-10 kss=-3.333333333e-4 css=1.591549431e-16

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
