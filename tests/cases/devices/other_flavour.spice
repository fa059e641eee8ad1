* other_flavour, a kit transistor that the library never draws
.subckt other_flavour D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 D G S B sky130_fd_pr__nfet_01v8_hvt w=1 l=0.5
.ends other_flavour
