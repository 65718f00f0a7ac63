* Two MSB units, two LSB units and a bridge, as Magic extracts them
.subckt cayro_capdac TOP VSS VREFA
X0 TOP bm[0] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 TOP bm[1] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 lsbn bl[0] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 lsbn bl[1] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 lsbn TOP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 TOP lsbn 1e-15
Cw1 TOP bm[0] 1e-15
Cw2 bl[0] lsbn 1e-15
Cw3 TOP VSS 5e-15
Cw4 VREFA lsbn 2e-15
Cw5 bm[1] lsbn 0.5e-15
Cw6 bm[0] bm[1] 3e-15
.ends
