* Register with a flip-flop of a cell whose storage nodes the generator does not list

.subckt demo_reg VPWR VGND rst_n ld d1 d0 q1 q0
X0 ld d0 rst_n VGND VGND VPWR VPWR q0 sky130_fd_sc_hd__dfrtp_1
X1 ld d1 VGND VGND VPWR VPWR q1 sky130_fd_sc_hd__dfxtp_1
.ends demo_reg

