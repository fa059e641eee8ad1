* unknown_line, a diode among the fingers
.subckt unknown_line D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
D0 B D sky130_fd_pr__diode_pw2nd_05v5 area=0.5
.ends unknown_line
