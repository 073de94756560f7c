| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, from the loop-gain probe in unity feedback | at least 75 | 78.473 | dB | ff_hot | 78.473 | 88.855 | met on the schematic |
| gain-bandwidth product in unity feedback with CL 5 pF, taken as the loop gain's magnitude times frequency at 100 kHz, where the loop falls at 20 dB per decade | at least 5 | 6.64 | MHz | ss_hot | 6.64 | 11.516 | met on the schematic |
| a gain-bandwidth product three times the minimum means the compensation capacitance is not what was drawn | at most 15 | 11.516 | MHz | ff_cold | 6.64 | 11.516 | met on the schematic |
| phase margin at the loop gain's unity-gain frequency in unity feedback, CL 5 pF | at least 60 | 70.399 | deg | ff_hot | 70.399 | 82 | met on the schematic |
| rising edge of a 1 V step in unity gain, 20 to 80 percent | at least 5 | 6.118 | V/us | ss_cold | 6.118 | 18.602 | met on the schematic |
| falling edge of a 1 V step in unity gain, 20 to 80 percent | at least 5 | 6.9269 | V/us | ss_cold | 6.9269 | 19.511 | met on the schematic |
| distance from VSS to the lowest output at which the open-loop gain is still 60 dB, from a DC sweep | at most 0.3 | 0.22444 | V | ff_hot | 0.095731 | 0.22444 | met on the schematic |
| distance from VDD to the highest output at which the open-loop gain is still 60 dB, from a DC sweep | at most 0.3 | 0.21506 | V | ff_hot | 0.089901 | 0.21506 | met on the schematic |
| quiescent current from VDD, bias generator included, unity gain at half the supply | at most 80 | 65.714 | uA | ff_hot | 27.573 | 65.714 | met on the schematic |
| time from VDD reaching its final value until the output of a non-inverting gain-of-30 circuit, feedback network present, is within 20 mV of its operating point (a latch at a rail never settles, so it fails) | at most 100 | 3.0878 | us | ss_hot ramp=1u | 0 | 3.0878 | met on the schematic |
| input offset in unity gain, fixed-seed mismatch at the typical corner | at most 2 | 8.9295 | mV | tt, sigma of 40 samples | 8.9295 | 8.9295 | missed on the schematic (stretch) |
| rejection of a VDD ripple at 1 kHz, unity gain | at least 60 | 60.599 | dB | ff_hot | 60.599 | 63.909 | met on the schematic (stretch) |
| rejection of a VSS ripple at 1 kHz, unity gain | at least 60 | 59.664 | dB | ss_hot | 59.664 | 62.12 | missed on the schematic (stretch) |
| 2 Vpp output at 1 kHz, non-inverting gain of 30, CL 5 pF | at most -60 | -67.33 | dB | ss_hot | -72.622 | -67.33 | met on the schematic (stretch) |
| input-referred noise density at 1 kHz, unity gain (the figure of the design example in Op Amp compensation) | at most 15 | 584.41 | nV/rtHz | ff_hot | 520 | 584.41 | missed on the schematic (stretch) |
