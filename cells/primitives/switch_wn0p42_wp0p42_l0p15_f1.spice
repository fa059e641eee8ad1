* switch_wn0p42_wp0p42_l0p15_f1   CMOS switch, nfet w 0.42 um, pfet w 0.42 um, l 0.15 um, 1 finger
.subckt switch_wn0p42_wp0p42_l0p15_f1 A Z EN ENB VDD VSS
XN A EN Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XP A ENB Z VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends
