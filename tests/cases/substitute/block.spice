* block.spice   a schematic netlist written for tests/test_substitute.py
.subckt block vdd vss a b y
xcell vdd vss a b y cell
Rload y vss 10k
.ends

.subckt cell vdd vss a b y
XM1 y a mid vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=3 mult=3
XM2 mid b vss vss sky130_fd_pr__nfet_01v8 L=0.5
+ W=2 nf=2 m=1 mult=1
XM3 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1 mult=1
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
.ends
