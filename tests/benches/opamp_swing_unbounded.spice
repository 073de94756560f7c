* Test-only op-amp whose gain never falls above the middle
* Below the middle it follows the law of opamp_swing_smooth.spice, 1.65 V + 1.45 V tanh(u/1.45 V)
* with u = 1e4 (V(INP) - V(INN) - 3 mV), so its low 60 dB point is 0.2744 V above VSS. Above the
* middle the output is 1.65 V + u with no limit, so its gain stays 1e4 over the whole sweep.
.subckt opamp VDD VSS INP INN OUT
Bdrive drive VSS V = 1e4*(V(INP) - V(INN) - 3e-3)
Bout OUT VSS V = 1.65 + (V(drive, VSS) > 0 ? V(drive, VSS) : 1.45*tanh(V(drive, VSS)/1.45))
.ends
