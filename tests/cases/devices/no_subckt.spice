* no_subckt, fingers without a subcircuit
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 S G D B sky130_fd_pr__nfet_01v8 w=1 l=0.5
