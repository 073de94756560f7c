* Test-only op-amp that weighs INP by 1.099
* It is opamp_inp_weight_0p899.spice with a weight of 1.099, so the output moves 0.6594 V for
* 20 mV at INP, just under 0.66 V.
.subckt opamp VDD VSS INP INN OUT
Bdrive VSS inner I = 1m*(1.099*(V(INP) - (V(VDD) + V(VSS))/2) - (V(INN) - (V(VDD) + V(VSS))/2))
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
