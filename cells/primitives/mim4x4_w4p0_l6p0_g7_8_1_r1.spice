* mim4x4_w4p0_l6p0_g7_8_1_r1   cap_mim_m3_1 array, 4x4 core of groups 7, 8 and 1, w 4.0 um, l 6.0 um, one ring of dummies on D
.subckt mim4x4_w4p0_l6p0_g7_8_1_r1 TA BA TB BB TC BC D
XA TA BA sky130_fd_pr__cap_mim_m3_1 w=4.0 l=6.0 m=7
XB TB BB sky130_fd_pr__cap_mim_m3_1 w=4.0 l=6.0 m=8
XC TC BC sky130_fd_pr__cap_mim_m3_1 w=4.0 l=6.0 m=1
.ends
