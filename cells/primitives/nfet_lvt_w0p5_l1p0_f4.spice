* nfet_lvt_w0p5_l1p0_f4   nfet_01v8_lvt, w 0.5 um per finger, l 1.0 um, 4 fingers
.subckt nfet_lvt_w0p5_l1p0_f4 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0 m=4
.ends
