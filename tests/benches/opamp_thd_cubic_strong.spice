* Test-only amplifier with ten times the cubic term
* As opamp_thd_cubic.spice with a3 ten times larger: the fundamental is 1.03 V and the third
* harmonic 10 mV, so the distortion is -40.26 dB, 19.77 dB above the weaker model's.
.subckt opamp VDD VSS INP INN OUT
.param a1=30 a3=1080
Bdrive drive VSS v = 0.5*v(VDD,VSS) + a1*(v(INP,VSS) - 0.5*v(VDD,VSS)) + a3*(v(INP,VSS) - 0.5*v(VDD,VSS))**3
Rout drive OUT 100
.ends
