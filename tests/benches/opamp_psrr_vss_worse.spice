* Test-only op-amp whose input sees VSS more than VDD
* The supply-coupled model with VSS coupled more than VDD: VDD adds 1/2000 of its voltage to the
* input through a pole at 1 GHz, VSS -1/200 through a pole at 2 kHz. In unity gain with A = 1000
* the bench reads 66.02 + 0.01 = 66.03 dB for VDD and 46.02 + 0.97 + 0.01 = 47.00 dB for VSS at
* 1 kHz.
.subckt opamp VDD VSS INP INN OUT
.param gm1=1e-4 r1=1e6 gm2=1e-2 ro=1e3 rsense=1e6 kdd=5e-4 cdd=1.591549431e-16 kss=-5e-3 css=7.957747155e-11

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
