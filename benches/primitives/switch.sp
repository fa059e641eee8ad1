* switch.sp   on-resistance of each switch cell against kit devices
* ----------------------------------------------------------------------------
* Each switch is on (EN at vdd, ENB at 0) with 50 mV across it, at 0.3 V
* where the nfet carries most current and at 1.5 V where the pfet does,
* beside a kit nfet and pfet of the asked sizes. The bench prints the
* ratio of the two currents at each level.

Vdd    vdd  0  {vdd}
Ven    en   0  {vdd}
Venb   enb  0  0
Vlow   low  0  0.3
Vhigh  high 0  1.5
Vlowz  lowz 0  0.25
Vhighz highz 0 1.45

* Sizes are written out. Passed as subcircuit parameters they gave
* currents up to 1.3% off at ff_cold with ngbehavior=hsa.

X1l    low  z1l  en enb vdd 0  switch_wn1p0_wp2p0_l0p15_f1
X1h    high z1h  en enb vdd 0  switch_wn1p0_wp2p0_l0p15_f1
XR1ln  low  en  r1l 0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=1
XR1lp  low  enb r1l vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=1
XR1hn  high en  r1h 0   sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=1
XR1hp  high enb r1h vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=1

X2l    low  z2l  en enb vdd 0  switch_wn2p0_wp1p0_l0p15_f1
X2h    high z2h  en enb vdd 0  switch_wn2p0_wp1p0_l0p15_f1
XR2ln  low  en  r2l 0   sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=1
XR2lp  low  enb r2l vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=1
XR2hn  high en  r2h 0   sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 m=1
XR2hp  high enb r2h vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=1

X3l    low  z3l  en enb vdd 0  switch_wn4p0_wp8p0_l0p15_f4
X3h    high z3h  en enb vdd 0  switch_wn4p0_wp8p0_l0p15_f4
XR3ln  low  en  r3l 0   sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=4
XR3lp  low  enb r3l vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 m=4
XR3hn  high en  r3h 0   sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 m=4
XR3hp  high enb r3h vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 m=4

X4l    low  z4l  en enb vdd 0  switch_wn0p42_wp0p42_l0p15_f1
X4h    high z4h  en enb vdd 0  switch_wn0p42_wp0p42_l0p15_f1
XR4ln  low  en  r4l 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XR4lp  low  enb r4l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XR4hn  high en  r4h 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XR4hp  high enb r4h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1

* lvt switches, nfet at 0.15 um and pfet at 0.35 um

X5l    low  z5l  en enb vdd 0  switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1
X5h    high z5h  en enb vdd 0  switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1
XR5ln  low  en  r5l 0   sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 m=1
XR5lp  low  enb r5l vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 m=1
XR5hn  high en  r5h 0   sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 m=1
XR5hp  high enb r5h vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 m=1

X6l    low  z6l  en enb vdd 0  switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1
X6h    high z6h  en enb vdd 0  switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1
XR6ln  low  en  r6l 0   sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=1
XR6lp  low  enb r6l vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 m=1
XR6hn  high en  r6h 0   sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 m=1
XR6hp  high enb r6h vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 m=1

V1l  z1l  lowz  0
V1h  z1h  highz 0
VR1l r1l  lowz  0
VR1h r1h  highz 0
V2l  z2l  lowz  0
V2h  z2h  highz 0
VR2l r2l  lowz  0
VR2h r2h  highz 0
V3l  z3l  lowz  0
V3h  z3h  highz 0
VR3l r3l  lowz  0
VR3h r3h  highz 0
V4l  z4l  lowz  0
V4h  z4h  highz 0
VR4l r4l  lowz  0
VR4h r4h  highz 0
V5l  z5l  lowz  0
V5h  z5h  highz 0
VR5l r5l  lowz  0
VR5h r5h  highz 0
V6l  z6l  lowz  0
V6h  z6h  highz 0
VR6l r6l  lowz  0
VR6h r6h  highz 0

.control
op
let low1 = i(V1l) / i(VR1l)
let high1 = i(V1h) / i(VR1h)
let low2 = i(V2l) / i(VR2l)
let high2 = i(V2h) / i(VR2h)
let low3 = i(V3l) / i(VR3l)
let high3 = i(V3h) / i(VR3h)
let low4 = i(V4l) / i(VR4l)
let high4 = i(V4h) / i(VR4h)
let low5 = i(V5l) / i(VR5l)
let high5 = i(V5h) / i(VR5h)
let low6 = i(V6l) / i(VR6l)
let high6 = i(V6h) / i(VR6h)
echo "switch_wn1p0_wp2p0_l0p15_f1_low_ratio = $&low1"
echo "switch_wn1p0_wp2p0_l0p15_f1_high_ratio = $&high1"
echo "switch_wn2p0_wp1p0_l0p15_f1_low_ratio = $&low2"
echo "switch_wn2p0_wp1p0_l0p15_f1_high_ratio = $&high2"
echo "switch_wn4p0_wp8p0_l0p15_f4_low_ratio = $&low3"
echo "switch_wn4p0_wp8p0_l0p15_f4_high_ratio = $&high3"
echo "switch_wn0p42_wp0p42_l0p15_f1_low_ratio = $&low4"
echo "switch_wn0p42_wp0p42_l0p15_f1_high_ratio = $&high4"
echo "switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1_low_ratio = $&low5"
echo "switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1_high_ratio = $&high5"
echo "switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1_low_ratio = $&low6"
echo "switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1_high_ratio = $&high6"
.endc

.end
