* Test-only op-amp with a smooth swing law
* The output is 1.65 V + 1.5 V tanh(u/1.5 V) above the middle and 1.65 V + 1.45 V tanh(u/1.45 V)
* below it, with u = 1e4 (V(INP) - V(INN) - 3 mV). The gain 1e4 sech^2 falls to 1000 V/V where
* tanh is sqrt(0.9), 0.2270 V below VDD and 0.2744 V above VSS, while the output clips 0.15 V
* below VDD and 0.2 V above VSS. The 3 mV offset is three times the swing bench's half span of 1 mV.
.subckt opamp VDD VSS INP INN OUT
Bdrive drive VSS V = 1e4*(V(INP) - V(INN) - 3e-3)
Bout OUT VSS V = 1.65 + (V(drive, VSS) > 0 ? 1.5*tanh(V(drive, VSS)/1.5) : 1.45*tanh(V(drive, VSS)/1.45))
.ends
