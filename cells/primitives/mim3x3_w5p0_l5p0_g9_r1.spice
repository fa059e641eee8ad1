* mim3x3_w5p0_l5p0_g9_r1   cap_mim_m3_1 array, 3x3 core of one group, w 5.0 um, l 5.0 um, one ring of dummies on D
.subckt mim3x3_w5p0_l5p0_g9_r1 T B D
XA T B sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 m=9
.ends
