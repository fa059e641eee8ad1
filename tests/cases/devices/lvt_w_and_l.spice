* lvt_w_and_l, lvt devices with w and l in both orders
.subckt lvt_w_and_l D G S T B VDD
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
X1 S G D B sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
X2 D G T B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X3 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends lvt_w_and_l
