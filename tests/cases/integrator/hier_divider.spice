* hier_divider.spice   RC divider in three levels for the ngspice cross-check
.subckt divider in out mid
R1 in mid 1k
xlow mid out leg
C1 out 0 2p
.ends

.subckt leg a b
R1 a b 2.2k
xend b 0 shunt
C1 a n1 1p
R2 n1 0 470
.ends

.subckt shunt top bottom
R1 top n1 3.3k
L1 n1 bottom 1u
C1 top bottom 0.5p
.ends
