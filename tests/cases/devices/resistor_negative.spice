* resistor_negative, a negative resistance
.subckt resistor_negative D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
R0 D S -10
.ends resistor_negative
