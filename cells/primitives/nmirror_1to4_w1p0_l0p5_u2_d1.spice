* nmirror_1to4_w1p0_l0p5_u2_d1   nfet mirror 1:4, w 1.0 um, l 0.5 um, 2 fingers a unit
.subckt nmirror_1to4_w1p0_l0p5_u2_d1 DA DB G S B
XA DA G S B sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
XB DB G S B sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=8
.ends
