* npair_abba_w0p42_l0p15_f2_d0   nfet pair, ABBA row, w 0.42 um, l 0.15 um, 2 fingers a side, no dummies
.subckt npair_abba_w0p42_l0p15_f2_d0 DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XB DB GB S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
.ends
