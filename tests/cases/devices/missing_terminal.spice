* missing_terminal, second finger lost its bulk
.subckt missing_terminal D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 S G D sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends missing_terminal
