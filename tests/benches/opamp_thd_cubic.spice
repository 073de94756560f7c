* Test-only amplifier with a known cubic term
* OUT follows a memoryless law of INP about half the supply, y = a1 x + a3 x^3 with x the input's
* swing, and ignores INN, so the bench's feedback network is only a load. For x = A sin(wt) with
* A = 1/30 V the fundamental is a1 A + 3 a3 A^3/4 = 1.003 V and the third harmonic a3 A^3/4 = 1 mV,
* so the distortion is -60.03 dB. The 100 Ohm output resistance into the 60 kOhm network scales
* every harmonic alike.
.subckt opamp VDD VSS INP INN OUT
.param a1=30 a3=108
Bdrive drive VSS v = 0.5*v(VDD,VSS) + a1*(v(INP,VSS) - 0.5*v(VDD,VSS)) + a3*(v(INP,VSS) - 0.5*v(VDD,VSS))**3
Rout drive OUT 100
.ends
