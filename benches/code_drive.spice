* Trim code drive for DC benches: kit buffers powered from VOUT
.subckt code_drive VOUT VSS T0 T1 T2 T3 T4 code=16
e0 a0 VSS VOUT VSS {floor(code/1)-2*floor(code/2)}
e1 a1 VSS VOUT VSS {floor(code/2)-2*floor(code/4)}
e2 a2 VSS VOUT VSS {floor(code/4)-2*floor(code/8)}
e3 a3 VSS VOUT VSS {floor(code/8)-2*floor(code/16)}
e4 a4 VSS VOUT VSS {floor(code/16)-2*floor(code/32)}
xb0 a0 VSS VSS VOUT VOUT T0 sky130_fd_sc_hd__buf_2
xb1 a1 VSS VSS VOUT VOUT T1 sky130_fd_sc_hd__buf_2
xb2 a2 VSS VSS VOUT VOUT T2 sky130_fd_sc_hd__buf_2
xb3 a3 VSS VSS VOUT VOUT T3 sky130_fd_sc_hd__buf_2
xb4 a4 VSS VSS VOUT VOUT T4 sky130_fd_sc_hd__buf_2
.ends code_drive
.include build/rtl/bench_cells.spice
