* Test-only op-amp whose operating point can't be found
* The output is the square root of V(INP, INN) - 1 V, which is negative at every point the bench
* can reach, so ngspice logs an error at each operating point and the run is void.
.subckt opamp VDD VSS INP INN OUT
Bout OUT VSS V = sqrt(V(INP, INN) - 1)
.ends
