* mos.sp   drain current of each MOS cell against its kit device
* ----------------------------------------------------------------------------
* Every cell is biased beside one kit device of the asked size, in
* saturation and in the linear region, and the bench prints the ratios.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

Vdd    vdd  0     {vdd}
Vsat   gsat 0     0.9
Vlin   glin 0     {vdd}
Vpsat  gpsat 0    {vdd - 0.9}
Vplin  gplin 0    0

* ----------------------------------------------------------------------------
* nfet w 1.0 l 0.5 f 2
* ----------------------------------------------------------------------------

X1s    d1s  gsat 0 0  nfet_w1p0_l0p5_f2
X1l    d1l  glin 0 0  nfet_w1p0_l0p5_f2
XR1s   r1s  gsat 0 0  sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
XR1l   r1l  glin 0 0  sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
V1s    d1s  0  0.9
V1l    d1l  0  0.1
VR1s   r1s  0  0.9
VR1l   r1l  0  0.1

* ----------------------------------------------------------------------------
* nfet w 0.5 l 1.0 f 4
* ----------------------------------------------------------------------------

X2s    d2s  gsat 0 0  nfet_w0p5_l1p0_f4
X2l    d2l  glin 0 0  nfet_w0p5_l1p0_f4
XR2s   r2s  gsat 0 0  sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=4
XR2l   r2l  glin 0 0  sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=4
V2s    d2s  0  0.9
V2l    d2l  0  0.1
VR2s   r2s  0  0.9
VR2l   r2l  0  0.1

* ----------------------------------------------------------------------------
* pfet w 2.0 l 0.15 f 8, source on vdd
* ----------------------------------------------------------------------------

X3s    d3s  gpsat vdd vdd  pfet_w2p0_l0p15_f8
X3l    d3l  gplin vdd vdd  pfet_w2p0_l0p15_f8
XR3s   r3s  gpsat vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=8
XR3l   r3l  gplin vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=8
V3s    d3s  0  {vdd - 0.9}
V3l    d3l  0  {vdd - 0.1}
VR3s   r3s  0  {vdd - 0.9}
VR3l   r3l  0  {vdd - 0.1}

* ----------------------------------------------------------------------------
* nfet w 0.42 l 0.15 f 1, the smallest cell
* ----------------------------------------------------------------------------

X4s    d4s  gsat 0 0  nfet_w0p42_l0p15_f1
X4l    d4l  glin 0 0  nfet_w0p42_l0p15_f1
XR4s   r4s  gsat 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XR4l   r4l  glin 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
V4s    d4s  0  0.9
V4l    d4l  0  0.1
VR4s   r4s  0  0.9
VR4l   r4l  0  0.1

* ----------------------------------------------------------------------------
* nfet w 20 l 0.15 f 1, the widest single finger of the edge set
* ----------------------------------------------------------------------------

X5s    d5s  gsat 0 0  nfet_w20p0_l0p15_f1
X5l    d5l  glin 0 0  nfet_w20p0_l0p15_f1
XR5s   r5s  gsat 0 0  sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 m=1
XR5l   r5l  glin 0 0  sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 m=1
V5s    d5s  0  0.9
V5l    d5l  0  0.1
VR5s   r5s  0  0.9
VR5l   r5l  0  0.1

* ----------------------------------------------------------------------------
* pfet w 20 l 0.15 f 1, source on vdd
* ----------------------------------------------------------------------------

X6s    d6s  gpsat vdd vdd  pfet_w20p0_l0p15_f1
X6l    d6l  gplin vdd vdd  pfet_w20p0_l0p15_f1
XR6s   r6s  gpsat vdd vdd  sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 m=1
XR6l   r6l  gplin vdd vdd  sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 m=1
V6s    d6s  0  {vdd - 0.9}
V6l    d6l  0  {vdd - 0.1}
VR6s   r6s  0  {vdd - 0.9}
VR6l   r6l  0  {vdd - 0.1}

* ----------------------------------------------------------------------------
* nfet_01v8_lvt w 1.0 l 0.5 f 2
* ----------------------------------------------------------------------------

X7s    d7s  gsat 0 0  nfet_lvt_w1p0_l0p5_f2
X7l    d7l  glin 0 0  nfet_lvt_w1p0_l0p5_f2
XR7s   r7s  gsat 0 0  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 m=2
XR7l   r7l  glin 0 0  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 m=2
V7s    d7s  0  0.9
V7l    d7l  0  0.1
VR7s   r7s  0  0.9
VR7l   r7l  0  0.1

* ----------------------------------------------------------------------------
* nfet_01v8_lvt w 0.5 l 1.0 f 4
* ----------------------------------------------------------------------------

X8s    d8s  gsat 0 0  nfet_lvt_w0p5_l1p0_f4
X8l    d8l  glin 0 0  nfet_lvt_w0p5_l1p0_f4
XR8s   r8s  gsat 0 0  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0 m=4
XR8l   r8l  glin 0 0  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0 m=4
V8s    d8s  0  0.9
V8l    d8l  0  0.1
VR8s   r8s  0  0.9
VR8l   r8l  0  0.1

* ----------------------------------------------------------------------------
* pfet_01v8_lvt w 2.0 l 0.35 f 8, source on vdd
* ----------------------------------------------------------------------------

X9s    d9s  gpsat vdd vdd  pfet_lvt_w2p0_l0p35_f8
X9l    d9l  gplin vdd vdd  pfet_lvt_w2p0_l0p35_f8
XR9s   r9s  gpsat vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 m=8
XR9l   r9l  gplin vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 m=8
V9s    d9s  0  {vdd - 0.9}
V9l    d9l  0  {vdd - 0.1}
VR9s   r9s  0  {vdd - 0.9}
VR9l   r9l  0  {vdd - 0.1}

.control
op
let sat1 = i(V1s) / i(VR1s)
let lin1 = i(V1l) / i(VR1l)
let sat2 = i(V2s) / i(VR2s)
let lin2 = i(V2l) / i(VR2l)
let sat3 = i(V3s) / i(VR3s)
let lin3 = i(V3l) / i(VR3l)
let sat4 = i(V4s) / i(VR4s)
let lin4 = i(V4l) / i(VR4l)
let sat5 = i(V5s) / i(VR5s)
let lin5 = i(V5l) / i(VR5l)
let sat6 = i(V6s) / i(VR6s)
let lin6 = i(V6l) / i(VR6l)
let sat7 = i(V7s) / i(VR7s)
let lin7 = i(V7l) / i(VR7l)
let sat8 = i(V8s) / i(VR8s)
let lin8 = i(V8l) / i(VR8l)
let sat9 = i(V9s) / i(VR9s)
let lin9 = i(V9l) / i(VR9l)
echo "nfet_w1p0_l0p5_f2_sat_ratio = $&sat1"
echo "nfet_w1p0_l0p5_f2_lin_ratio = $&lin1"
echo "nfet_w0p5_l1p0_f4_sat_ratio = $&sat2"
echo "nfet_w0p5_l1p0_f4_lin_ratio = $&lin2"
echo "pfet_w2p0_l0p15_f8_sat_ratio = $&sat3"
echo "pfet_w2p0_l0p15_f8_lin_ratio = $&lin3"
echo "nfet_w0p42_l0p15_f1_sat_ratio = $&sat4"
echo "nfet_w0p42_l0p15_f1_lin_ratio = $&lin4"
echo "nfet_w20p0_l0p15_f1_sat_ratio = $&sat5"
echo "nfet_w20p0_l0p15_f1_lin_ratio = $&lin5"
echo "pfet_w20p0_l0p15_f1_sat_ratio = $&sat6"
echo "pfet_w20p0_l0p15_f1_lin_ratio = $&lin6"
echo "nfet_lvt_w1p0_l0p5_f2_sat_ratio = $&sat7"
echo "nfet_lvt_w1p0_l0p5_f2_lin_ratio = $&lin7"
echo "nfet_lvt_w0p5_l1p0_f4_sat_ratio = $&sat8"
echo "nfet_lvt_w0p5_l1p0_f4_lin_ratio = $&lin8"
echo "pfet_lvt_w2p0_l0p35_f8_sat_ratio = $&sat9"
echo "pfet_lvt_w2p0_l0p35_f8_lin_ratio = $&lin9"
.endc

.end
