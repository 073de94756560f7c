* opamp, hand-written in the form of signoff's extraction with wire resistance, for tests/test_nodes.py
* Nets inside the block are in lower case and ports as the schematic spells them, as Magic writes them.
.subckt opamp VDD VSS INP INN OUT
X0 tail INN load VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=8.75 l=4
X1 tail__a_10_20t0 INP g6 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=8.75 l=4
X2 OUT g6__a_30_5t0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1.7 l=1
X3 OUT g7 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=4.1 l=1
X4 cz OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 tail tail__a_10_20t0 12.5
Rw1 tail tail__a_10_20n0 20
Rw2 g6 g6__a_30_5t0 8
* TAIL: ground 4 + 1.5 + 0.5 = 6.0 fF, g6 2 + 1.2 = 3.2, INP 2.5, VDD 1.1, load 0.9, total 13.7 in 3 pieces
Cw0 VSS tail 4f
Cw1 tail__a_10_20t0 untied_substrate 1500a
Cw2 tail__a_10_20n0 0 0.5e-15
Cw3 tail g6 0.002p
Cw4 tail__a_10_20t0 g6__a_30_5t0 0.0000012n
Cw5 INP tail__a_10_20n0 2.5F
Cw6 tail VDD 0.0000000011u
Cw7 load tail__a_10_20t0 9e-4p
* Left out: two pieces of one net
Cw8 tail__a_10_20t0 tail__a_10_20n0 7f
* G6: ground 5, tail 3.2, g7 1.6, OUT 0.7, load 0.4, total 10.9 in 2 pieces
Cw9 g6__a_30_5t0 VSS 5f $ **FLOATING
Cw10 g6 g7 1.6f
Cw11 g6__a_30_5t0 OUT 0.0007pF
Cw12 load g6 0.4f
* G7: ground 2, VDD 3, OUT 2.5, g6 1.6, total 9.1
Cw13 g7 VSS 2.0e-15
Cw14 VDD g7 3f
Cw15 g7 OUT 0.0000000000025m
* LOAD: ground 1, tail 0.9, g6 0.4, total 2.3
Cw16 load VSS 1f
* CZ: ground 14, OUT 9.87, total 23.87
Cw17 cz untied_substrate 14f
Cw18 cz OUT 9.87f
* OUT: ground 20, cz 9.87, VDD 3.3, g7 2.5, g6 0.7, total 36.37
Cw19 OUT 0 0.02p
Cw20 OUT VDD 3.3f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends opamp
