* pfet_w2p0_l0p15_f8   pfet_01v8, w 2.0 um per finger, l 0.15 um, 8 fingers
.subckt pfet_w2p0_l0p15_f8 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=8
.ends
