* Test-only pair model with a deliberate 2:3 imbalance
* It takes the name of a pair of the sweep but has two fingers on side 1 and three identical
* fingers on side 2, so the pair bench must print 100*|2-3|/2.5 = 40 %.
.subckt nfet_pair_w1_l1_f2_d1 D1 D2 G1 G2 S B
XM1 D1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM2 D1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM3 D2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM4 D2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM5 D2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
