* capacitor_zero, a capacitance of zero
.subckt capacitor_zero D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 D S 0
.ends capacitor_zero
