* Test-only amplifier with second, third and fifth harmonics
* OUT follows y = a1 x + a2 x^2 + a3 x^3 + a5 x^5 of the input's swing x = A sin(wt), A = 1/30 V,
* and ignores INN. With sin^2 = (1 - cos 2wt)/2, sin^3 = (3 sin wt - sin 3wt)/4 and
* sin^5 = (10 sin wt - 5 sin 3wt + sin 5wt)/16 the harmonics are 3 mV at 2 kHz, 2 mV at 3 kHz and
* 2 mV at 5 kHz against 0.996 V at 1 kHz, so the distortion is -47.66 dB. Leaving out any one of
* the three harmonics moves it by more than 1 dB.
.subckt opamp VDD VSS INP INN OUT
.param a1=30 a2=5.4 a3=-864 a5=777600
Bdrive drive VSS v = 0.5*v(VDD,VSS) + a1*(v(INP,VSS) - 0.5*v(VDD,VSS)) + a2*(v(INP,VSS) - 0.5*v(VDD,VSS))**2 + a3*(v(INP,VSS) - 0.5*v(VDD,VSS))**3 + a5*(v(INP,VSS) - 0.5*v(VDD,VSS))**5
Rout drive OUT 100
.ends
