* mim_word_width, a MIM unit line whose width is not a number
.subckt mim_word_width T B
X0 T B sky130_fd_pr__cap_mim_m3_1 l=6 w=wide
.ends mim_word_width
