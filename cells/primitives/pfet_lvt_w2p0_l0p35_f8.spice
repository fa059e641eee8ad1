* pfet_lvt_w2p0_l0p35_f8   pfet_01v8_lvt, w 2.0 um per finger, l 0.35 um, 8 fingers
.subckt pfet_lvt_w2p0_l0p35_f8 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 m=8
.ends
