* units.spice   extracted integrator_caps in Magic's form, fourteen DAC1 units and their wiring
.subckt integrator_caps vss vgn vgp outp outn tsp tsn bsp bsn t4r t4f b4r b4f b1p b2p b3p b4p b5p b6p b7p b1n b2n b3n b4n b5n b6n
+ b7n
X0 vgn b1p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X1 vgn b2p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X2 vgn b3p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X3 vgn b4p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X4 vgn b5p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X5 vgn b6p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X6 vgn b7p sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X7 vgp b1n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X8 vgp b2n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X9 vgp b3n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X10 vgp b4n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X11 vgp b5n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X12 vgp b6n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X13 vgp b7n sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X14 vgn outp sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X15 vgp outn sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X16 tsp bsp sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X17 tsn bsn sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X18 t4r b4r sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X19 t4f b4f sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
X20 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.625 w=5.625
Cw0 b1p vgn 1e-16
Cw1 vgp b1p 1e-17
Cw2 b2p vgn 1e-16
Cw3 vgp b2p 1e-17
Cw4 b3p vgn 1e-16
Cw5 vgp b3p 1e-17
Cw6 b4p vgn 1.16e-16
Cw7 vgp b4p 1e-17
Cw8 b5p vgn 1e-16
Cw9 vgp b5p 1e-17
Cw10 b6p vgn 1e-16
Cw11 vgp b6p 1e-17
Cw12 b7p vgn 1e-16
Cw13 vgp b7p 1e-17
Cw14 b1n vgp 1e-16
Cw15 vgn b1n 1e-17
Cw16 b2n vgp 1e-16
Cw17 vgn b2n 1e-17
Cw18 b3n vgp 1e-16
Cw19 vgn b3n 1e-17
Cw20 b4n vgp 1.16e-16
Cw21 vgn b4n 1e-17
Cw22 b5n vgp 1e-16
Cw23 vgn b5n 1e-17
Cw24 b6n vgp 1e-16
Cw25 vgn b6n 1e-17
Cw26 b7n vgp 1e-16
Cw27 vgn b7n 1e-17
Cw28 vgn vss 2e-14
Cw29 vgp vss 2e-14
Cw30 vgn vgp 5e-15
Cw31 tsp vss 8e-15
Cw32 tsn vss 8e-15
Cw33 vgn tsp 1e-15
Cw34 vgp tsn 1e-15
Cw35 t4r vss 3e-15
Cw36 t4f vss 4e-15
Cw37 outp vss 4e-14
Cw38 outn vss 4e-14
Cw39 outp outn 6e-15
Cw40 outp vgn 2e-15
Cw41 outn vgp 2e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends
