* extra_transistor, nfet_w1p0_l0p5_f2 with a third nfet from S to B
.subckt nfet_w1p0_l0p5_f2 D G S B
X0 S G D B sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X2 S G B B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
Cw0 B D 2.8975e-16
Cw1 B G 6.1749e-16
.ends nfet_w1p0_l0p5_f2
