* nonnumeric_w, width is a word
.subckt nonnumeric_w D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28
+ as=0.265 ps=2.53 w=wide l=0.5
.ends nonnumeric_w
