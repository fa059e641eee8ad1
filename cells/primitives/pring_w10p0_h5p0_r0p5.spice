* pring_w10p0_h5p0_r0p5   p-tap guard ring, port B
.subckt pring_w10p0_h5p0_r0p5 B
.ends
