* The bridge's array with TOP coupled to a thermometer input, which moves while converting
.subckt cayro_capdac TOP VSS
X0 TOP bm[0] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 lsbn bl[0] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 lsbn TOP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 TOP lsbn 1e-15
Cw1 TOP t5 2e-17
.ends
