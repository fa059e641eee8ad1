* mim_free_place_filled, the same array with one free place drawn as a unit
.subckt mim_free_place_filled T B D
X0 T B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 T B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 T B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 T B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 T B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X10 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X11 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X12 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X13 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X14 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X15 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X16 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X17 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X18 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X19 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X20 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X21 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X22 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X23 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X24 D D sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends mim_free_place_filled
