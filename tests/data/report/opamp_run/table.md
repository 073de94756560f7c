| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, from the loop-gain probe in unity feedback | at least 75 | 79.284 | dB | ff_hot | 79.284 | 89.489 | met on the schematic |
| gain-bandwidth product in unity feedback with CL 5 pF, taken as the loop gain's magnitude times frequency at 100 kHz, where the loop falls at 20 dB per decade | at least 5 | 6.529 | MHz | ss_hot | 6.529 | 11.32 | met on the schematic |
| a gain-bandwidth product three times the minimum means the compensation capacitance is not what was drawn | at most 15 | 11.32 | MHz | ff_cold | 6.529 | 11.32 | met on the schematic |
| phase margin at the loop gain's unity-gain frequency in unity feedback, CL 5 pF | at least 60 | 69.942 | deg | ff_hot | 69.942 | 81.835 | met on the schematic |
| rising edge of a 1 V step in unity gain, 20 to 80 percent | at least 5 | 5.9953 | V/us | ss_cold | 5.9953 | 18.179 | met on the schematic |
| falling edge of a 1 V step in unity gain, 20 to 80 percent | at least 5 | 6.816 | V/us | ss_cold | 6.816 | 18.799 | met on the schematic |
| distance from VSS to the lowest output at which the open-loop gain is still 60 dB, from a DC sweep | at most 0.3 | 0.21606 | V | ff_hot | 0.092975 | 0.21606 | met on the schematic |
| distance from VDD to the highest output at which the open-loop gain is still 60 dB, from a DC sweep | at most 0.3 | 0.2084 | V | ff_hot | 0.087915 | 0.2084 | met on the schematic |
| quiescent current from VDD, bias generator included, unity gain at half the supply | at most 80 | 64.009 | uA | ff_hot | 27.333 | 64.009 | met on the schematic |
| time from VDD reaching its final value until the output of a non-inverting gain-of-30 circuit, feedback network present, is within 20 mV of its operating point (a latch at a rail never settles, so it fails) | at most 100 | 3.1919 | us | ss_hot ramp=1u | 0 | 3.1919 | met on the schematic |
| input offset in unity gain, fixed-seed mismatch at the typical corner | at most 2 | 8.8526 | mV | tt, sigma of 40 samples | 8.8526 | 8.8526 | missed on the schematic (stretch) |
| rejection of a VDD ripple at 1 kHz, unity gain | at least 60 | 65.952 | dB | ff_hot | 65.952 | 68.868 | met on the schematic (stretch) |
| rejection of a VSS ripple at 1 kHz, unity gain | at least 60 | 64.655 | dB | ss_hot | 64.655 | 67.359 | met on the schematic (stretch) |
| 2 Vpp output at 1 kHz, non-inverting gain of 30, CL 5 pF | at most -60 | -69.135 | dB | ss_hot | -74.514 | -69.135 | met on the schematic (stretch) |
| input-referred noise density at 1 kHz, unity gain (the figure of the design example in Op Amp compensation) | at most 15 | 461.89 | nV/rtHz | ff_hot | 396.19 | 461.89 | missed on the schematic (stretch) |
