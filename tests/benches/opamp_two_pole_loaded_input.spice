* Test-only two-pole op-amp model that loads its own output through INN
* It is opamp_two_pole.spice with 10 k from INN to VSS. In unity gain that resistance sits
* across the 1 k output resistance, so the loop gain is gm1 (R1 || C1) gm2 (Ro || Rin || CL),
* and only a probe that injects both voltage and current reads it.
.subckt opamp VDD VSS INP INN OUT
.param gm1=2.5e-05 c1=1e-12 r1=2e+08 gm2=0.002 ro=1000 rin=10000
Gfirst VSS first INP INN {gm1}
Cfirst first VSS {c1}
Rfirst first VSS {r1}
Gsecond VSS OUT first VSS {gm2}
Rout OUT VSS {ro}
Rin INN VSS {rin}
.ends
