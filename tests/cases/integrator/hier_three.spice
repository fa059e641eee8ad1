* hier_three.spice   two inverters in a stage under a chain, three levels
.subckt chain in out vdd vss
xa in out vdd vss stage
.ends

.subckt stage a y vdd vss
xb a n1 vdd vss inv
xc n1 y vdd vss inv
C1 n1 0 1f
.ends

.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15
+ W=2
R1 y n1 100
C1 n1 0 1f
.ends
