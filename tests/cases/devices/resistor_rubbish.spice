* resistor_rubbish, a line of words starting with r
.subckt resistor_rubbish D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
rubbish line here
.ends resistor_rubbish
