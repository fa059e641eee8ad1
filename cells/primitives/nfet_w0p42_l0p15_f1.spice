* nfet_w0p42_l0p15_f1   nfet_01v8, w 0.42 um per finger, l 0.15 um, 1 finger
.subckt nfet_w0p42_l0p15_f1 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
