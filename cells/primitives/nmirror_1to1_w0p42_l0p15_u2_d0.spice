* nmirror_1to1_w0p42_l0p15_u2_d0   nfet mirror 1:1, w 0.42 um, l 0.15 um, 2 fingers a unit, no dummies
.subckt nmirror_1to1_w0p42_l0p15_u2_d0 DA DB G S B
XA DA G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XB DB G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
.ends
