* capacitor_word_value, capacitance is a word
.subckt capacitor_word_value D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C1 D S rubbish
.ends capacitor_word_value
