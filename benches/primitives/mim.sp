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
Vhand4  hand4 0  {sw_cap_mim_ca * 1e15 * (1.105 + dw) * (2.935 + dw)}
Vhand5  hand5 0  {sw_cap_mim_ca * 1e15 * (1.025 + dw) * (3.0 + dw)}
Vhand6  hand6 0  {sw_cap_mim_ca * 1e15 * (1.165 + dw) * (3.5 + dw)}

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
* ----------------------------------------------------------------------------
* Narrow arrays of odd width, where the strap rule sets the column pitch:
* 6x2 with groups of 3, 4 and 5, 2x3 of one group, 3x3 with groups of 2, 3
* and 4, each group on its own top net
* ----------------------------------------------------------------------------

X4     t4a b4a t4b b4b t4c b4c 0  mim6x2_w1p105_l2p935_g3_4_5_r1
VT4A   t4a 0  0
VT4B   t4b 0  0
VT4C   t4c 0  0
VB4A   b4a 0  0 ac 0
VB4B   b4b 0  0 ac 0
VB4C   b4c 0  0 ac 0

X5     t5 b5 0  mim2x3_w1p025_l3p0_g6_r1
VT5    t5 0   0
VB5    b5 0   0 ac 0

X6     t6a b6a t6b b6b t6c b6c 0  mim3x3_w1p165_l3p5_g2_3_4_r1
VT6A   t6a 0  0
VT6B   t6b 0  0
VT6C   t6c 0  0
VB6A   b6a 0  0 ac 0
VB6B   b6b 0  0 ac 0
VB6C   b6c 0  0 ac 0

.control
* Every analysis opens a new plot, so each result is kept in a variable.
op
let hand = v(hand1)
set hand1 = "$&hand"
let hand = v(hand2)
set hand2 = "$&hand"
let hand = v(hand3)
set hand3 = "$&hand"
let hand = v(hand4)
set hand4 = "$&hand"
let hand = v(hand5)
set hand5 = "$&hand"
let hand = v(hand6)
set hand6 = "$&hand"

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

alter VB4A ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT4A))) * 1e15 / (2 * pi * 1e6)
set c4a = "$&found"
alter VB4A ac = 0
alter VB4B ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT4B))) * 1e15 / (2 * pi * 1e6)
set c4b = "$&found"
alter VB4B ac = 0
alter VB4C ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT4C))) * 1e15 / (2 * pi * 1e6)
set c4c = "$&found"
alter VB4C ac = 0

alter VB5 ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT5))) * 1e15 / (2 * pi * 1e6)
set c5a = "$&found"
alter VB5 ac = 0

alter VB6A ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT6A))) * 1e15 / (2 * pi * 1e6)
set c6a = "$&found"
alter VB6A ac = 0
alter VB6B ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT6B))) * 1e15 / (2 * pi * 1e6)
set c6b = "$&found"
alter VB6B ac = 0
alter VB6C ac = 1
ac lin 1 1e6 1e6
let found = abs(imag(i(VT6C))) * 1e15 / (2 * pi * 1e6)
set c6c = "$&found"
alter VB6C ac = 0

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

let mean4 = ($c4a + $c4b + $c4c) / 12
let dev4 = unitvec(3)
let dev4[0] = $c4a / 3 / mean4 - 1
let dev4[1] = $c4b / 4 / mean4 - 1
let dev4[2] = $c4c / 5 / mean4 - 1
let worst4 = 100 * vecmax(abs(dev4))

let unit5 = $c5a / 6

let mean6 = ($c6a + $c6b + $c6c) / 9
let dev6 = unitvec(3)
let dev6[0] = $c6a / 2 / mean6 - 1
let dev6[1] = $c6b / 3 / mean6 - 1
let dev6[2] = $c6c / 4 / mean6 - 1
let worst6 = 100 * vecmax(abs(dev6))

let ratio1 = unit1 / $hand1
let ratio2 = mean2 / $hand2
let ratio3 = mean3 / $hand3
let one2 = $c2c / $hand2
let ratio4 = mean4 / $hand4
let ratio5 = unit5 / $hand5
let ratio6 = mean6 / $hand6

echo "mim3x3_w5p0_l5p0_g9_r1_unit_ff = $&unit1"
echo "mim3x3_w5p0_l5p0_g9_r1_hand_ratio = $&ratio1"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_unit_ff = $&mean2"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_worst_pct = $&worst2"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_hand_ratio = $&ratio2"
echo "mim4x4_w4p0_l6p0_g7_8_1_r1_one_unit_ratio = $&one2"
echo "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop_unit_ff = $&mean3"
echo "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop_worst_pct = $&worst3"
echo "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop_hand_ratio = $&ratio3"
echo "mim6x2_w1p105_l2p935_g3_4_5_r1_unit_ff = $&mean4"
echo "mim6x2_w1p105_l2p935_g3_4_5_r1_worst_pct = $&worst4"
echo "mim6x2_w1p105_l2p935_g3_4_5_r1_hand_ratio = $&ratio4"
echo "mim2x3_w1p025_l3p0_g6_r1_unit_ff = $&unit5"
echo "mim2x3_w1p025_l3p0_g6_r1_hand_ratio = $&ratio5"
echo "mim3x3_w1p165_l3p5_g2_3_4_r1_unit_ff = $&mean6"
echo "mim3x3_w1p165_l3p5_g2_3_4_r1_worst_pct = $&worst6"
echo "mim3x3_w1p165_l3p5_g2_3_4_r1_hand_ratio = $&ratio6"
.endc

.end
