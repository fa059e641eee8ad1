* nmirror_4to1_w0p5_l1p0_u2_d1   nfet mirror 4:1, w 0.5 um, l 1.0 um, 2 fingers a unit
.subckt nmirror_4to1_w0p5_l1p0_u2_d1 DA DB G S B
XA DA G S B sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=8
XB DB G S B sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
.ends
