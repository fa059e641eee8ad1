* unknown_model, a transistor of a model that no kit holds
.subckt unknown_model D G S B
X0 D G S B sky130_fd_pr__nokit_fet w=1 l=0.5
.ends unknown_model
