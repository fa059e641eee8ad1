* mim3x3_w1p165_l3p5_g2_3_4_r1   cap_mim_m3_1 array, 3x3 core of groups 2, 3 and 4, w 1.165 um, l 3.5 um, one ring of dummies on D
.subckt mim3x3_w1p165_l3p5_g2_3_4_r1 TA BA TB BB TC BC D
XA TA BA sky130_fd_pr__cap_mim_m3_1 w=1.165 l=3.5 m=2
XB TB BB sky130_fd_pr__cap_mim_m3_1 w=1.165 l=3.5 m=3
XC TC BC sky130_fd_pr__cap_mim_m3_1 w=1.165 l=3.5 m=4
.ends
