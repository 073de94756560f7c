* Test-only op-amp with a hard-clipped swing
* The output is 1.65 V + 1e4 (V(INP) - V(INN) - 3 mV), clipped at 3.15 V and 0.2 V, the clip
* levels of opamp_swing_smooth.spice. Its gain drops from 1e4 to 0 at the clip levels, so its
* 60 dB points are the clip levels themselves, 0.15 V below VDD and 0.2 V above VSS.
.subckt opamp VDD VSS INP INN OUT
Bdrive drive VSS V = 1e4*(V(INP) - V(INN) - 3e-3)
Bout OUT VSS V = max(0.2, min(3.15, 1.65 + V(drive, VSS)))
.ends
