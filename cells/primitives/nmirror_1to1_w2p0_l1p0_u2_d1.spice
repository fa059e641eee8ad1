* nmirror_1to1_w2p0_l1p0_u2_d1   nfet mirror 1:1, w 2.0 um, l 1.0 um, 2 fingers a unit
.subckt nmirror_1to1_w2p0_l1p0_u2_d1 DA DB G S B
XA DA G S B sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 m=2
XB DB G S B sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 m=2
* end dummies, shorted to DA with the gate on S
XD DA S DA B sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 m=2
.ends
