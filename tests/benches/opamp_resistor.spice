* Test-only op-amp that draws its supply through one resistor
* The 82.5 kOhm resistor from VDD to VSS draws 3.3 V / 82.5 kOhm = 40 uA. The output is an ideal
* follower of INP, fed from ground and not from VDD, so it adds nothing to the VDD current.
.subckt opamp VDD VSS INP INN OUT
Rsupply VDD VSS 82.5k
Eout OUT VSS INP VSS 1
.ends
