* Register with buffers alone

.subckt demo_reg VPWR VGND d1 d0 q1 q0
X0 d0 VGND VGND VPWR VPWR q0 sky130_fd_sc_hd__buf_2
X1 d1 VGND VGND VPWR VPWR q1 sky130_fd_sc_hd__buf_2
.ends demo_reg

