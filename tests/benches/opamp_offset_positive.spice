* Test-only op-amp with a +3 mV input offset
* A 3 mV source in series with INP puts the offset at the input. A 100 uS stage into 1 MOhm
* (gain 100) drives a 10 mS stage into a 1 kOhm output resistance (gain 10), both about a middle
* node at half the supply, so the DC gain A is 1000. With INP at half the supply, the unity-gain
* output sits at 3 mV * A/(1 + A) = 2.997003 mV above INP.
.subckt opamp VDD VSS INP INN OUT
.param gm1=1e-4 r1=1e6 gm2=1e-2 ro=1e3 offset=3e-3
Voffset shifted INP {offset}
Emiddle middle VSS VDD VSS 0.5
Gfirst middle first shifted INN {gm1}
Rfirst first middle {r1}
Gsecond middle OUT first middle {gm2}
Rout OUT middle {ro}
.ends
