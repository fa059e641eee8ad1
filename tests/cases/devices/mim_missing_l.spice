* mim_missing_l, a MIM unit line without its length
.subckt mim_missing_l T B
X0 T B sky130_fd_pr__cap_mim_m3_1 w=4
.ends mim_missing_l
