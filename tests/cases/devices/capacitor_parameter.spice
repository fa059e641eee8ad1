* capacitor_parameter, value given as a parameter
.subckt capacitor_parameter D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 D S c=1f
.ends capacitor_parameter
