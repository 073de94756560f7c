* Test-only resistor array model with a deliberate shorted unit
* The resistor is named for 4 units of w 1.41 um and l 10 um, but its third unit is shorted,
* so the resistor array bench must print a ratio error of 25 %.
.subckt res_w1p41_l10_r4_d1 R1 R2 B
XR1 R1 R_1 B sky130_fd_pr__res_high_po w=1.41 l=10
XR2 R_1 R_2 B sky130_fd_pr__res_high_po w=1.41 l=10
XR4 R_2 R2 B sky130_fd_pr__res_high_po w=1.41 l=10
.ends
