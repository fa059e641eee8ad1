* nring_w6p0_h4p0_r0p745   n-tap guard ring, port B
.subckt nring_w6p0_h4p0_r0p745 B
.ends
