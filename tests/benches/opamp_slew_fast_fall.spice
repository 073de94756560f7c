* Test-only slew-limited op-amp model that falls faster than it rises
* It is opamp_slew.spice with the clamps the other way round, 40 uA up and 60 uA down, so a
* 5 pF load slews at 8 V/us up and 12 V/us down.
.subckt opamp VDD VSS INP INN OUT
.param gm=0.01 iup=4e-05 idown=6e-05 ro=1e+09
Bout VSS OUT I = max(-idown, min(iup, gm*(v(INP) - v(INN))))
Rout OUT VSS {ro}
.ends
