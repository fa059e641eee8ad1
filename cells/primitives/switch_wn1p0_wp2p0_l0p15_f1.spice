* switch_wn1p0_wp2p0_l0p15_f1   CMOS switch, nfet w 1.0 um, pfet w 2.0 um, l 0.15 um, 1 finger
.subckt switch_wn1p0_wp2p0_l0p15_f1 A Z EN ENB VDD VSS
XN A EN Z VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=1
XP A ENB Z VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=1
.ends
