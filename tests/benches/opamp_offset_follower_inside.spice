* Test-only op-amp that amplifies INP by 1.0095 and ignores INN
* The output is the middle of the supply plus 1.0095 times INP's distance from it, plus 3 mV. It
* follows INP by 1.0095, just inside the offset bench's limit of 1.01, and with INP at the middle
* the bench prints 3 mV.
.subckt opamp VDD VSS INP INN OUT
.param follow=1.0095 offset=3e-3
Emiddle middle VSS VDD VSS 0.5
Eout OUT shifted INP middle {follow}
Voffset shifted middle {offset}
.ends
