* switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1   CMOS switch of lvt devices, nfet w 2.0 um l 0.15 um, pfet w 1.0 um l 0.35 um, 1 finger
.subckt switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1 A Z EN ENB VDD VSS
XN A EN Z VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=1
XP A ENB Z VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 m=1
.ends
