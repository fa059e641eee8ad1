* integrator_logic without its qsb port
.subckt integrator_logic vdd vss p1 p1e p2 rst d1 d2 d3 d4 d5 d6 d7 cup cdn p1b p1eb p2b rstb qd1d qd2d qd3d qd4d qd5d qd6d qd7d qd1b qd2b qd3b qd4b qd5b qd6b qd7b qsd enup enupb endn endnb
R1 p1 p1b 1k
.ends integrator_logic
