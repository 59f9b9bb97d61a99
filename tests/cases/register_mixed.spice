* Four-bit register, both flip-flop types, bits out of order and a buffer

.subckt demo_reg VPWR VGND rst_n ld d3 d2 d1 d0 q3 q2 q1 q0 ld_out
Xb2 ld d2 rst_n VGND VGND VPWR VPWR q2 sky130_fd_sc_hd__dfstp_1
Xa0 ld d0 rst_n VGND VGND VPWR VPWR q0 sky130_fd_sc_hd__dfrtp_1
X7 ld d3 rst_n VGND VGND VPWR VPWR
+ q3 sky130_fd_sc_hd__dfrtp_1
Xbuf ld VGND VGND VPWR VPWR ld_out sky130_fd_sc_hd__buf_2
X1 ld d1 rst_n VGND VGND VPWR VPWR q1 sky130_fd_sc_hd__dfstp_1
.ends demo_reg

