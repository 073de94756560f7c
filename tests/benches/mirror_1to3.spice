* Test-only mirror model with a deliberate 1:3 ratio
* It takes the name of a 1:4 mirror of the sweep but has one input finger and three output
* fingers of the same w and l, so the mirror bench must print a ratio error of 25 %.
.subckt nfet_mirror_w2_l1_r1to4_d1 DIN DOUT S B
XM1 DIN DIN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM2 DOUT DIN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM3 DOUT DIN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XM4 DOUT DIN S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
