* Test-only linear op-amp
* A 25 uS stage into 1 pF and 200 Meg, a gain of 5000 with a pole at 796 Hz, drives a gain of 2
* behind 1 kOhm, so the bench's loop of gain 30 closes with a loop gain of about 200 at 1 kHz.
* Every element is linear, so the harmonics that the bench reads are its numerical floor.
.subckt opamp VDD VSS INP INN OUT
.param gm1=2.5e-05 c1=1e-12 r1=2e+08 gain2=2 ro=1000
Gfirst VSS first INP INN {gm1}
Cfirst first VSS {c1}
Rfirst first VSS {r1}
Esecond drive VSS first VSS {gain2}
Rout drive OUT {ro}
.ends
