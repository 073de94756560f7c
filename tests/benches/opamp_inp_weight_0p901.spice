* Test-only op-amp that weighs INP by 0.901
* It is opamp_inp_weight_0p899.spice with a weight of 0.901, so the output moves 0.5406 V for
* 20 mV at INP, just over 0.54 V.
.subckt opamp VDD VSS INP INN OUT
Bdrive VSS inner I = 1m*(0.901*(V(INP) - (V(VDD) + V(VSS))/2) - (V(INN) - (V(VDD) + V(VSS))/2))
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
