* diffpair.sp   balance and transconductance of each pair cell
* ----------------------------------------------------------------------------
* Every pair is biased beside a pair of kit devices of the asked size,
* with its source and drains held by sources. The bench prints the drain
* current ratio at zero input and the differential current for +10 mV on
* GA against that of the kit pair.

Vdd    vdd   0  {vdd}

* ----------------------------------------------------------------------------
* nfet pairs: source 0.3 V, gates 1.0 V, drains 1.2 V
* ----------------------------------------------------------------------------

Vsn    sn    0  0.3
Vcmn   gbn   0  1.0
Vgan   gan   gbn  0
Vdn    dn    0  1.2

X1     d1a d1b gan gbn sn 0  npair_abba_w1p0_l0p5_f2_d1
V1a    dn  d1a 0
V1b    dn  d1b 0
XR1a   r1a gan sn 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
XR1b   r1b gbn sn 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2
VR1a   dn  r1a 0
VR1b   dn  r1b 0

X2     d2a d2b gan gbn sn 0  npair_cross_w0p5_l1p0_f2_d1
V2a    dn  d2a 0
V2b    dn  d2b 0
XR2a   r2a gan sn 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
XR2b   r2b gbn sn 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=2
VR2a   dn  r2a 0
VR2b   dn  r2b 0

X4     d4a d4b gan gbn sn 0  npair_abba_w0p42_l0p15_f2_d0
V4a    dn  d4a 0
V4b    dn  d4b 0
XR4a   r4a gan sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XR4b   r4b gbn sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
VR4a   dn  r4a 0
VR4b   dn  r4b 0

* ----------------------------------------------------------------------------
* pfet pairs, body on source: source 1.5 V, gates 0.6 V, drains 0.3 V
* ----------------------------------------------------------------------------

Vsp    sp    0  1.5
Vcmp   gbp   0  0.6
Vgap   gap   gbp  0
Vdp    dp    0  0.3

X3     d3a d3b gap gbp sp  ppair_abba_w2p0_l0p5_f4_d1_sourcebody
V3a    d3a dp  0
V3b    d3b dp  0
XR3a   r3a gap sp sp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 m=4
XR3b   r3b gbp sp sp sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 m=4
VR3a   r3a dp  0
VR3b   r3b dp  0

X5     d5a d5b gap gbp sp  ppair_cross_w8p0_l0p5_f4_d1_sourcebody
V5a    d5a dp  0
V5b    d5b dp  0
XR5a   r5a gap sp sp sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 m=4
XR5b   r5b gbp sp sp sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 m=4
VR5a   r5a dp  0
VR5b   r5b dp  0

.control
op
let balance1 = i(V1a) / i(V1b)
let balance2 = i(V2a) / i(V2b)
let balance3 = i(V3a) / i(V3b)
let balance4 = i(V4a) / i(V4b)
let balance5 = i(V5a) / i(V5b)
echo "npair_abba_w1p0_l0p5_f2_d1_balance = $&balance1"
echo "npair_cross_w0p5_l1p0_f2_d1_balance = $&balance2"
echo "ppair_abba_w2p0_l0p5_f4_d1_sourcebody_balance = $&balance3"
echo "npair_abba_w0p42_l0p15_f2_d0_balance = $&balance4"
echo "ppair_cross_w8p0_l0p5_f4_d1_sourcebody_balance = $&balance5"
alter Vgan dc = 0.01
alter Vgap dc = -0.01
op
let gm1 = (i(V1a) - i(V1b)) / (i(VR1a) - i(VR1b))
let gm2 = (i(V2a) - i(V2b)) / (i(VR2a) - i(VR2b))
let gm3 = (i(V3a) - i(V3b)) / (i(VR3a) - i(VR3b))
let gm4 = (i(V4a) - i(V4b)) / (i(VR4a) - i(VR4b))
let gm5 = (i(V5a) - i(V5b)) / (i(VR5a) - i(VR5b))
echo "npair_abba_w1p0_l0p5_f2_d1_gm_ratio = $&gm1"
echo "npair_cross_w0p5_l1p0_f2_d1_gm_ratio = $&gm2"
echo "ppair_abba_w2p0_l0p5_f4_d1_sourcebody_gm_ratio = $&gm3"
echo "npair_abba_w0p42_l0p15_f2_d0_gm_ratio = $&gm4"
echo "ppair_cross_w8p0_l0p5_f4_d1_sourcebody_gm_ratio = $&gm5"
.endc

.end
