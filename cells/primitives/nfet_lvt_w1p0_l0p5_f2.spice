* nfet_lvt_w1p0_l0p5_f2   nfet_01v8_lvt, w 1.0 um per finger, l 0.5 um, 2 fingers
.subckt nfet_lvt_w1p0_l0p5_f2 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 m=2
.ends
