* mim_three_terminals, a MIM unit line with a third terminal
.subckt mim_three_terminals T B D
X0 T B D sky130_fd_pr__cap_mim_m3_1 l=6 w=4
.ends mim_three_terminals
