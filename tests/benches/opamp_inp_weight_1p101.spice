* Test-only op-amp that weighs INP by 1.101
* It is opamp_inp_weight_0p899.spice with a weight of 1.101, so the output moves 0.6606 V for
* 20 mV at INP, just over 0.66 V.
.subckt opamp VDD VSS INP INN OUT
Bdrive VSS inner I = 1m*(1.101*(V(INP) - (V(VDD) + V(VSS))/2) - (V(INN) - (V(VDD) + V(VSS))/2))
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
