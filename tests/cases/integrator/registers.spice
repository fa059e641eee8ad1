* registers.spice   code, carry and presence registers over a two-device flip-flop
.subckt integrator vdd vss d1 d2 d3 d4 d5 d6 d7 cup cdn p1 p2
xrd1  vdd vss d1  p2 vss qd1 dffr
xrd2  vdd vss d2  p2 vss qd2 dffr
xrd3  vdd vss d3  p2 vss qd3 dffr
xrd4  vdd vss d4  p2 vss qd4 dffr
xrd5  vdd vss d5  p2 vss qd5 dffr
xrd6  vdd vss d6  p2 vss qd6 dffr
xrd7  vdd vss d7  p2 vss qd7 dffr
xrcup vdd vss cup p2 p1  qup dffr
xrcdn vdd vss cdn p2 p1  qdn dffr
xrs   vdd vss cp  p2 p1  qs  dffr
.ends

.subckt dffr vdd vss d ck r q
XTM m ck d vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XNS q m  r vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
