* pring_w1p0_h1p0_r0p29   p-tap guard ring, port B
.subckt pring_w1p0_h1p0_r0p29 B
.ends
