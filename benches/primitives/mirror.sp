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

.control
op
let ratio1 = i(V1) / 20u
let ratio2 = i(V2) / 80u
let ratio3 = i(V3) / 40u
echo "nmirror_1to4_w1p0_l0p5_u2_d1_ratio = $&ratio1"
echo "nmirror_4to1_w0p5_l1p0_u2_d1_ratio = $&ratio2"
echo "pmirror_2to3_w2p0_l0p5_u2_d1_ratio = $&ratio3"
.endc

.end
