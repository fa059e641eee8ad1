* pmirror_2to3_w2p0_l0p5_u2_d1   pfet mirror 2:3, w 2.0 um, l 0.5 um, 2 fingers a unit
.subckt pmirror_2to3_w2p0_l0p5_u2_d1 DA DB G S B
XA DA G S B sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 m=4
XB DB G S B sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 m=6
.ends
