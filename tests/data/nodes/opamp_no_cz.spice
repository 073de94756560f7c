* opamp, hand-written like opamp.spice, for tests/test_nodes.py: CZ is missing
.subckt opamp VDD VSS INP INN OUT
X0 tail INN load VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=8.75 l=4
X1 OUT g6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1.7 l=1
X2 OUT g7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4.1 l=1
Cw0 VSS tail 4f
Cw1 g6 VSS 5f
Cw2 g7 VSS 2f
Cw3 load VSS 1f
Cw4 OUT VSS 20f
.ends opamp
