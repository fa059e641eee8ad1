* mim.sp   capacitance per unit of each cap_mim_m3_1 array
* ----------------------------------------------------------------------------
* Each group's bottom plate is driven alone by 1 V of AC at 1 MHz while
* every top net is held at AC ground through a source that measures its
* current, and the dummy net is grounded. A group's capacitance to its own
* top net is Im(I) / (2 pi f). The hand value of a unit comes from the
* model's own area coefficient and width offset at the corner.

.param dw = {sw_cap_mim_dw * 1e6}

* ----------------------------------------------------------------------------
* Hand values of one unit, fF
* ----------------------------------------------------------------------------

Vhand1  hand1 0  {sw_cap_mim_ca * 1e15 * (5.0 + dw) * (5.0 + dw)}
Vhand2  hand2 0  {sw_cap_mim_ca * 1e15 * (4.0 + dw) * (6.0 + dw)}
Vhand3  hand3 0  {sw_cap_mim_ca * 1e15 * (6.0 + dw) * (4.0 + dw)}

* ----------------------------------------------------------------------------
* 3x3, one group
* ----------------------------------------------------------------------------

X1     t1 b1 0  mim3x3_w5p0_l5p0_g9_r1
VT1    t1 0   0
VB1    b1 0   0 ac 0

* ----------------------------------------------------------------------------
* 4x4, groups of 7, 8 and 1 on their own nets
* ----------------------------------------------------------------------------

X2     t2a b2a t2b b2b t2c b2c 0  mim4x4_w4p0_l6p0_g7_8_1_r1
VT2A   t2a 0  0
VT2B   t2b 0  0
VT2C   t2c 0  0
VB2A   b2a 0  0 ac 0
VB2B   b2b 0  0 ac 0
VB2C   b2c 0  0 ac 0

* ----------------------------------------------------------------------------
* 6x6, groups of 2, 4, 8, 16 and 6 on one top net
* ----------------------------------------------------------------------------

X3     t3 b3a b3b b3c b3d b3e 0  mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop
VT3    t3 0   0
VB3A   b3a 0  0 ac 0
VB3B   b3b 0  0 ac 0
VB3C   b3c 0  0 ac 0
VB3D   b3d 0  0 ac 0
VB3E   b3e 0  0 ac 0

.control
* Every analysis opens a new plot, so each result is kept in a variable.
op
let hand = v(hand1)
set hand1 = "$&hand"
let hand = v(hand2)
set hand2 = "$&hand"
let hand = v(hand3)
set hand3 = "$&hand"

* one group driven at a time, capacitance in fF

alter VB1 ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT1))) * 1e15 / (2 * pi * 1e6)
set c1a = "$&found"
alter VB1 ac = 0

alter VB2A ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT2A))) * 1e15 / (2 * pi * 1e6)
set c2a = "$&found"
alter VB2A ac = 0
alter VB2B ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT2B))) * 1e15 / (2 * pi * 1e6)
set c2b = "$&found"
alter VB2B ac = 0
alter VB2C ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT2C))) * 1e15 / (2 * pi * 1e6)
set c2c = "$&found"
alter VB2C ac = 0

alter VB3A ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT3))) * 1e15 / (2 * pi * 1e6)
set c3a = "$&found"
alter VB3A ac = 0
alter VB3B ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT3))) * 1e15 / (2 * pi * 1e6)
set c3b = "$&found"
alter VB3B ac = 0
alter VB3C ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT3))) * 1e15 / (2 * pi * 1e6)
set c3c = "$&found"
alter VB3C ac = 0
alter VB3D ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT3))) * 1e15 / (2 * pi * 1e6)
set c3d = "$&found"
alter VB3D ac = 0
alter VB3E ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT3))) * 1e15 / (2 * pi * 1e6)
set c3e = "$&found"
alter VB3E ac = 0

* per unit against the array's mean per unit; the 3x3 holds one group, so
* it has no deviation to print
let unit1 = $c1a / 9

let mean2 = ($c2a + $c2b + $c2c) / 16
let dev2 = unitvec(3)
let dev2[0] = $c2a / 7 / mean2 - 1
let dev2[1] = $c2b / 8 / mean2 - 1
let dev2[2] = $c2c / 1 / mean2 - 1
let worst2 = 100 * vecmax(abs(dev2))

let mean3 = ($c3a + $c3b + $c3c + $c3d + $c3e) / 36
let dev3 = unitvec(5)
let dev3[0] = $c3a / 2 / mean3 - 1
let dev3[1] = $c3b / 4 / mean3 - 1
let dev3[2] = $c3c / 8 / mean3 - 1
let dev3[3] = $c3d / 16 / mean3 - 1
let dev3[4] = $c3e / 6 / mean3 - 1
let worst3 = 100 * vecmax(abs(dev3))

let ratio1 = unit1 / $hand1
let ratio2 = mean2 / $hand2
let ratio3 = mean3 / $hand3
let one2 = $c2c / $hand2

echo "mim3x3_w5p0_l5p0_g9_r1_unit_ff = $&unit1"
echo "mim3x3_w5p0_l5p0_g9_r1_hand_ratio = $&ratio1"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_unit_ff = $&mean2"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_worst_pct = $&worst2"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_hand_ratio = $&ratio2"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_one_unit_ratio = $&one2"
echo "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop_unit_ff = $&mean3"
echo "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop_worst_pct = $&worst3"
echo "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop_hand_ratio = $&ratio3"
.endc

.end
