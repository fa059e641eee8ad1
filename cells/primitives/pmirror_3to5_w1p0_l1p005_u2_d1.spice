* pmirror_3to5_w1p0_l1p005_u2_d1   pfet mirror 3:5, w 1.0 um, l 1.005 um, 2 fingers a unit
.subckt pmirror_3to5_w1p0_l1p005_u2_d1 DA DB G S B
XA DA G S B sky130_fd_pr__pfet_01v8 w=1.0 l=1.005 m=6
XB DB G S B sky130_fd_pr__pfet_01v8 w=1.0 l=1.005 m=10
* end dummies, shorted to DB with the gate on S
XD DB S DB B sky130_fd_pr__pfet_01v8 w=1.0 l=1.005 m=2
.ends
