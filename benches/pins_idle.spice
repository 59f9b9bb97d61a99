* Trim pins held by the integrator's 1.8 V drivers: code 10000, TRIM_LD low
.subckt pins_idle VOUT VSS D4 D3 D2 D1 D0 LD
xd4 VOUT VSS VSS VOUT VOUT D4 sky130_fd_sc_hd__buf_2
xd3 VSS VSS VSS VOUT VOUT D3 sky130_fd_sc_hd__buf_2
xd2 VSS VSS VSS VOUT VOUT D2 sky130_fd_sc_hd__buf_2
xd1 VSS VSS VSS VOUT VOUT D1 sky130_fd_sc_hd__buf_2
xd0 VSS VSS VSS VOUT VOUT D0 sky130_fd_sc_hd__buf_2
xld VSS VSS VSS VOUT VOUT LD sky130_fd_sc_hd__buf_2
.ends pins_idle
.include build/rtl/bench_cells.spice
