* npair_abba_w1p0_l0p5_f2_d1   nfet pair, ABBA row, w 1.0 um, l 0.5 um, 2 fingers a side
.subckt npair_abba_w1p0_l0p5_f2_d1 DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
XB DB GB S B sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
* end dummies, shorted to DA with the gate on S
XD DA S DA B sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
.ends
