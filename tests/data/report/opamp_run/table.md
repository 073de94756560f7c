| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, from the loop-gain probe in unity feedback | at least 75 | 78.805 | dB | ff_hot | 78.805 | 95.196 | met |
| gain-bandwidth product in unity feedback with CL 5 pF, taken as the loop gain's magnitude times frequency at 100 kHz, where the loop falls at 20 dB per decade | at least 5 | 5.8732 | MHz | ss_hot | 5.8732 | 10.281 | met |
| a gain-bandwidth product three times the minimum means the compensation capacitance is not what was drawn | at most 15 | 10.281 | MHz | ff_cold | 5.8732 | 10.281 | met |
| phase margin at the loop gain's unity-gain frequency in unity feedback, CL 5 pF | at least 60 | 70.469 | deg | ff_hot | 70.469 | 81.889 | met |
| rising edge of a 1 V step in unity gain, 20 to 80 percent | at least 5 | 5.7904 | V/us | ss_cold | 5.7904 | 14.02 | met |
| falling edge of a 1 V step in unity gain, 20 to 80 percent | at least 5 | 6.9826 | V/us | ss_cold | 6.9826 | 16.947 | met |
| distance from VSS to the lowest output at which the open-loop gain is still 60 dB, from a DC sweep | at most 0.3 | 0.2109 | V | ff_hot | 0.069191 | 0.2109 | met |
| distance from VDD to the highest output at which the open-loop gain is still 60 dB, from a DC sweep | at most 0.3 | 0.20394 | V | ff_hot | 0.068065 | 0.20394 | met |
| quiescent current from VDD, bias generator included, unity gain at half the supply | at most 80 | 73.502 | uA | ff_hot | 36.09 | 73.502 | met |
| time from VDD reaching its final value until the output of a non-inverting gain-of-30 circuit, feedback network present, is within 20 mV of its operating point (a latch at a rail never settles, so it fails) | at most 100 | 2.6635 | us | ss_hot ramp=1u | 0 | 2.6635 | met |
| input offset in unity gain, fixed-seed mismatch at the typical corner | at most 2 | 2.554 | mV | tt, sigma of 40 samples | 2.554 | 2.554 | missed (stretch) |
| rejection of a VDD ripple at 1 kHz, unity gain | at least 60 | 65.714 | dB | ff_hot | 65.714 | 77.583 | met (stretch) |
| rejection of a VSS ripple at 1 kHz, unity gain | at least 60 | 71.736 | dB | ff_hot | 71.736 | 80.39 | met (stretch) |
| 2 Vpp output at 1 kHz, non-inverting gain of 30, CL 5 pF | at most -60 | -75.983 | dB | tt | -82.329 | -75.983 | met (stretch) |
| input-referred noise density at 1 kHz, unity gain (the figure of the design example in Op Amp compensation) | at most 15 | 340.33 | nV/rtHz | ss_hot | 324.87 | 340.33 | missed (stretch) |
| open-loop DC gain on 40 fixed-seed mismatch samples | at least 75 | 76.123 | dB | ff_hot sample 12 | 76.123 | 80.771 | met |
| gain-bandwidth product on 40 fixed-seed mismatch samples | at least 5 | 5.2229 | MHz | ss_hot sample 32 | 5.2229 | 6.5179 | met |
| gain-bandwidth product on 40 fixed-seed mismatch samples | at most 15 | 11.907 | MHz | ff_cold sample 12 | 8.6462 | 11.907 | met |
| phase margin in unity feedback, CL 5 pF, on 40 fixed-seed mismatch samples | at least 60 | 67.807 | deg | ff_hot sample 19 | 67.807 | 72.944 | met |
| rising edge of a 1 V step in unity gain, 20 to 80 percent, on 40 fixed-seed mismatch samples | at least 5 | 4.089 | V/us | ss_cold sample 32 | 4.089 | 7.794 | missed |
| falling edge of a 1 V step in unity gain, 20 to 80 percent, on 40 fixed-seed mismatch samples | at least 5 | 5.1872 | V/us | ss_cold sample 32 | 5.1872 | 9.4889 | met |
| distance from VSS to the lowest output with 60 dB of gain, on 40 fixed-seed mismatch samples | at most 0.3 | 0.23979 | V | ff_hot sample 12 | 0.1883 | 0.23979 | met |
| distance from VDD to the highest output with 60 dB of gain, on 40 fixed-seed mismatch samples | at most 0.3 | 0.2302 | V | ff_hot sample 12 | 0.18208 | 0.2302 | met |
| quiescent current from VDD, bias generator included, on 40 fixed-seed mismatch samples | at most 80 | 85.658 | uA | ff_hot sample 3 | 63.259 | 85.658 | missed |
| power-up settling of the gain-of-30 circuit on 40 fixed-seed mismatch samples | at most 100 | 3.0976 | us | ss_hot ramp=1u sample 4 | 0 | 3.0976 | met |
