* passives, capacitor and resistor lines as Magic writes them, one tiny value
.subckt passives D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
Cw0 B D 9.2191e-16
cw1 G S 1e-300
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
R1 D S 10k
.ends passives
