* resistor_extra_node, a resistor with three nodes
.subckt resistor_extra_node D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
R0 D S G 10
.ends resistor_extra_node
