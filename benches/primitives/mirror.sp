* mirror.sp   output to input current ratio of each mirror cell
* ----------------------------------------------------------------------------
* Device A is diode-connected and fed 10 uA for each of its fingers. The
* drain of B is held at the voltage of A's drain, so that the ratio is
* free of channel-length modulation and reads b/a.

Vdd    vdd  0  {vdd}

* ----------------------------------------------------------------------------
* nfet 1:4, 2 input fingers
* ----------------------------------------------------------------------------

I1     0    a1   20u
X1     a1   b1   a1   0  0  nmirror_1to4_w1p0_l0p5_u2_d1
E1     e1   0    a1   0  1
V1     e1   b1   0

* ----------------------------------------------------------------------------
* nfet 4:1, 8 input fingers
* ----------------------------------------------------------------------------

I2     0    a2   80u
X2     a2   b2   a2   0  0  nmirror_4to1_w0p5_l1p0_u2_d1
E2     e2   0    a2   0  1
V2     e2   b2   0

* ----------------------------------------------------------------------------
* pfet 2:3, 4 input fingers, sources on vdd
* ----------------------------------------------------------------------------

I3     a3   0    40u
X3     a3   b3   a3   vdd  vdd  pmirror_2to3_w2p0_l0p5_u2_d1
E3     e3   0    a3   0  1
V3     b3   e3   0

* ----------------------------------------------------------------------------
* nfet 1:1 at the smallest size, 2 input fingers
* ----------------------------------------------------------------------------

I4     0    a4   20u
X4     a4   b4   a4   0  0  nmirror_1to1_w0p42_l0p15_u2_d0
E4     e4   0    a4   0  1
V4     e4   b4   0

* ----------------------------------------------------------------------------
* pfet 3:5, l 1.005, 6 input fingers, sources on vdd
* ----------------------------------------------------------------------------

I5     a5   0    60u
X5     a5   b5   a5   vdd  vdd  pmirror_3to5_w1p0_l1p005_u2_d1
E5     e5   0    a5   0  1
V5     b5   e5   0

* ----------------------------------------------------------------------------
* nfet 1:1, 2 input fingers
* ----------------------------------------------------------------------------

I6     0    a6   20u
X6     a6   b6   a6   0  0  nmirror_1to1_w2p0_l1p0_u2_d1
E6     e6   0    a6   0  1
V6     e6   b6   0

.control
op
let ratio1 = i(V1) / 20u
let ratio2 = i(V2) / 80u
let ratio3 = i(V3) / 40u
let ratio4 = i(V4) / 20u
let ratio5 = i(V5) / 60u
let ratio6 = i(V6) / 20u
echo "nmirror_1to4_w1p0_l0p5_u2_d1_ratio = $&ratio1"
echo "nmirror_4to1_w0p5_l1p0_u2_d1_ratio = $&ratio2"
echo "pmirror_2to3_w2p0_l0p5_u2_d1_ratio = $&ratio3"
echo "nmirror_1to1_w0p42_l0p15_u2_d0_ratio = $&ratio4"
echo "pmirror_3to5_w1p0_l1p005_u2_d1_ratio = $&ratio5"
echo "nmirror_1to1_w2p0_l1p0_u2_d1_ratio = $&ratio6"
.endc

.end
