* mim2x3_w1p025_l3p0_g6_r1   cap_mim_m3_1 array, 2x3 core of one group, w 1.025 um, l 3.0 um, one ring of dummies on D
.subckt mim2x3_w1p025_l3p0_g6_r1 T B D
XA T B sky130_fd_pr__cap_mim_m3_1 w=1.025 l=3.0 m=6
.ends
