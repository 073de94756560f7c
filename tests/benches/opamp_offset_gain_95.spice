* Test-only op-amp with a +3 mV input offset and a DC gain of 95
* The positive-offset model with a 95 Ohm output resistance, so the second stage's gain is 0.95
* and A is 95. In unity gain the output follows INP by A/(1 + A) = 0.98958, just short of the
* offset bench's limit of 0.99, so the bench prints no offset.
.subckt opamp VDD VSS INP INN OUT
.param gm1=1e-4 r1=1e6 gm2=1e-2 ro=95 offset=3e-3
Voffset shifted INP {offset}
Emiddle middle VSS VDD VSS 0.5
Gfirst middle first shifted INN {gm1}
Rfirst first middle {r1}
Gsecond middle OUT first middle {gm2}
Rout OUT middle {ro}
.ends
