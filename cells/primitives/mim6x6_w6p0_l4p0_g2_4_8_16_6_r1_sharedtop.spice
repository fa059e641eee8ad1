* mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop   cap_mim_m3_1 array, 6x6 core of groups 2, 4, 8, 16 and 6 on one top net, w 6.0 um, l 4.0 um, one ring of dummies on D
.subckt mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop T BA BB BC BD BE D
XA T BA sky130_fd_pr__cap_mim_m3_1 w=6.0 l=4.0 m=2
XB T BB sky130_fd_pr__cap_mim_m3_1 w=6.0 l=4.0 m=4
XC T BC sky130_fd_pr__cap_mim_m3_1 w=6.0 l=4.0 m=8
XD T BD sky130_fd_pr__cap_mim_m3_1 w=6.0 l=4.0 m=16
XE T BE sky130_fd_pr__cap_mim_m3_1 w=6.0 l=4.0 m=6
.ends
