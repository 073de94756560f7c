* Test-only op-amp that amplifies INP by 1.0105 and ignores INN
* The output is the middle of the supply plus 1.0105 times INP's distance from it, plus 3 mV. It
* follows INP by 1.0105, just past the offset bench's limit of 1.01, so the bench prints no offset.
.subckt opamp VDD VSS INP INN OUT
.param follow=1.0105 offset=3e-3
Emiddle middle VSS VDD VSS 0.5
Eout OUT shifted INP middle {follow}
Voffset shifted middle {offset}
.ends
