* cell_extracted.spice   an extraction-style netlist of cell, written for tests/test_substitute.py
.subckt cell VDD VSS A B Y
X0 Y A a_10_20# VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 a_10_20# A Y VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 Y A a_10_20# VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 a_10_20# B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 VSS B a_10_20# VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X5 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 Y VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X7 Y VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Cw0 A Y 1.2e-15
Cw1 a_10_20# VSS 3.4e-16
.ends cell
