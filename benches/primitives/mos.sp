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

.control
op
let sat1 = i(V1s) / i(VR1s)
let lin1 = i(V1l) / i(VR1l)
let sat2 = i(V2s) / i(VR2s)
let lin2 = i(V2l) / i(VR2l)
let sat3 = i(V3s) / i(VR3s)
let lin3 = i(V3l) / i(VR3l)
echo "nfet_w1p0_l0p5_f2_sat_ratio = $&sat1"
echo "nfet_w1p0_l0p5_f2_lin_ratio = $&lin1"
echo "nfet_w0p5_l1p0_f4_sat_ratio = $&sat2"
echo "nfet_w0p5_l1p0_f4_lin_ratio = $&lin2"
echo "pfet_w2p0_l0p15_f8_sat_ratio = $&sat3"
echo "pfet_w2p0_l0p15_f8_lin_ratio = $&lin3"
.endc

.end
