* pring_w40p0_h40p0_r0p5   p-tap guard ring, port B
.subckt pring_w40p0_h40p0_r0p5 B
.ends
