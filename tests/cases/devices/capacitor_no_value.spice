* capacitor_no_value, a capacitor with nodes only
.subckt capacitor_no_value D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 D S
.ends capacitor_no_value
