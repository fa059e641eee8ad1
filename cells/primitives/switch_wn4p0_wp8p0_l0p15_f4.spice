* switch_wn4p0_wp8p0_l0p15_f4   CMOS switch, nfet w 4.0 um, pfet w 8.0 um, l 0.15 um, 4 fingers
.subckt switch_wn4p0_wp8p0_l0p15_f4 A Z EN ENB VDD VSS
XN A EN Z VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=4
XP A ENB Z VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 m=4
.ends
