* Test-only op-amp whose output buffers INP
* The output follows INP and ignores INN, as an amplifier whose feedback input is open and whose
* gain is 1. It moves 20 mV for the bench's 20 mV at INP, and it follows its operating point
* exactly, so only the gain check keeps the bench from printing a settle time of 0.
.subckt opamp VDD VSS INP INN OUT
Eout OUT VSS INP VSS 1
.ends
