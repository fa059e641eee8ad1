* mim6x2_w1p105_l2p935_g3_4_5_r1   cap_mim_m3_1 array, 6x2 core of groups 3, 4 and 5, w 1.105 um, l 2.935 um, one ring of dummies on D
.subckt mim6x2_w1p105_l2p935_g3_4_5_r1 TA BA TB BB TC BC D
XA TA BA sky130_fd_pr__cap_mim_m3_1 w=1.105 l=2.935 m=3
XB TB BB sky130_fd_pr__cap_mim_m3_1 w=1.105 l=2.935 m=4
XC TC BC sky130_fd_pr__cap_mim_m3_1 w=1.105 l=2.935 m=5
.ends
