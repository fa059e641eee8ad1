* nring_w5p0_h10p0_r0p5   n-tap guard ring, port B
.subckt nring_w5p0_h10p0_r0p5 B
.ends
