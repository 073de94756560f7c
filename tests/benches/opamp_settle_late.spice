* Test-only op-amp with first-order settling and a late disturbance
* It is opamp_settle.spice with 10 uA drawn from the inner node from 220 us to 250 us. In a
* non-inverting gain of 30 that moves the output 30 x 10 uA / 1 mS = 0.3 V down, and after 250 us
* the output settles back with the time constant of 3 us.
.subckt opamp VDD VSS INP INN OUT
Gdrive VSS inner INP INN 1m
Idisturb inner VSS pulse(0 10u 220u 10n 10n 30u)
Cinner inner VSS 100p
Eout OUT VSS inner VSS 1
.ends
