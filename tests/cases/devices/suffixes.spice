* suffixes, lengths with SI suffixes and continuation lines
.subckt suffixes D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1u l=500n
X1 S G D B sky130_fd_pr__nfet_01v8
+ w=1000n l=0.5u
M2 D G S B sky130_fd_pr__nfet_01v8 w = 1 l = 0.5
X3 D D S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 D S 1.5f
R0 S B 1m
.ends suffixes
.end
