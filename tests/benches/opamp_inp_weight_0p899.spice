* Test-only op-amp that weighs INP by 0.899
* It is opamp_settle.spice with INP taken about half the supply with a weight of 0.899 against INN.
* In a non-inverting gain of 30 the output moves 0.899 x 30 x 20 mV = 0.5394 V for 20 mV at INP,
* just under 0.54 V, and it follows its operating point with the same time constant of 3 us.
.subckt opamp VDD VSS INP INN OUT
Bdrive VSS inner I = 1m*(0.899*(V(INP) - (V(VDD) + V(VSS))/2) - (V(INN) - (V(VDD) + V(VSS))/2))
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
