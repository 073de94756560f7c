* Test-only MIM models with a deliberate open unit
* The 2 x 2 array has one unit whose top plate is left unconnected, so the MIM bench must
* print a ratio error of 25 % for it and 0 % for the 1 x 1 array.
.subckt mim_w10_l10_1x1_c1 C_TOP C_BOTTOM
XC1 C_TOP C_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt mim_w10_l10_2x2_c4 C_TOP C_BOTTOM
XC1 C_TOP C_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 C_TOP C_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 C_TOP C_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 open C_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
