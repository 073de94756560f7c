* Test-only slew-limited op-amp model
* A 10 mS stage whose output current is clamped to 60 uA up and 40 uA down drives OUT
* straight into the bench's load, so a 5 pF load slews at 12 V/us up and 8 V/us down.
.subckt opamp VDD VSS INP INN OUT
.param gm=0.01 iup=6e-05 idown=4e-05 ro=1e+09
Bout VSS OUT I = max(-idown, min(iup, gm*(v(INP) - v(INN))))
Rout OUT VSS {ro}
.ends
