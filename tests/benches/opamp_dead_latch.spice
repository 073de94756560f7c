* Test-only op-amp that latches at VDD in the transient
* A 1 mS transconductance drives 100 pF, as in opamp_settle.spice, but only once a start-up node
* has charged to 3.2999 V, and until then the inner node is held at VDD. The node charges through
* 1 MOhm into 1 uF, a time constant of 1 s, so the operating point finds the amplifier live while
* the transient ends with the output latched at VDD.
.subckt opamp VDD VSS INP INN OUT
Rstart VDD start 1Meg
Cstart start VSS 1u
Bdrive VSS inner I = V(start, VSS) > 3.2999 ? 1m*V(INP, INN) : V(VDD, inner)
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
