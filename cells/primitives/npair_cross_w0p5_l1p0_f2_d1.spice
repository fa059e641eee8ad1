* npair_cross_w0p5_l1p0_f2_d1   nfet pair, 2x2 cross, w 0.5 um, l 1.0 um, 2 fingers a side
.subckt npair_cross_w0p5_l1p0_f2_d1 DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
XB DB GB S B sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
* row-end dummies, shorted to the end drain with the gate on S
XDA DA S DA B sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
XDB DB S DB B sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
.ends
