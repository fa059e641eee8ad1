* ppair_cross_w8p0_l0p5_f4_d1_sourcebody   pfet pair, 2x2 cross, w 8.0 um, l 0.5 um, 4 fingers a side, body on source
.subckt ppair_cross_w8p0_l0p5_f4_d1_sourcebody DA DB GA GB S
XA DA GA S S sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 m=4
XB DB GB S S sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 m=4
.ends
