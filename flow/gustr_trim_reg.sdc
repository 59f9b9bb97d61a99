# gustr_trim_reg constraints, TRIM_LD at 10 MHz

current_design gustr_trim_reg

set period 100.0
create_clock -name trim_ld -period $period [get_ports ld]
set_clock_uncertainty -setup 0.2 [get_clocks trim_ld]
set_clock_uncertainty -hold 0.05 [get_clocks trim_ld]

# Pins are driven by the integrator's 1.8 V logic
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Code inputs
# TRIM_D settles within half a period after a TRIM_LD edge and may change as soon
# as the next edge has passed the pin, so the macro holds it against its own clock tree.
set_input_delay -clock trim_ld -max [expr {$period / 2}] [get_ports {d[*]}]
set_input_delay -clock trim_ld -min 0.0 [get_ports {d[*]}]

# READY as the asynchronous reset
# READY comes from the analog start-up and rises at least 20 us ahead of the first
# TRIM_LD edge. Its release is timed like a code input, so recovery and removal
# are checked within one TRIM_LD cycle, which is far tighter than the start-up gives.
set_input_delay -clock trim_ld -max [expr {$period / 2}] [get_ports rst_n]
set_input_delay -clock trim_ld -min 0.0 [get_ports rst_n]

# Trim code outputs
# q sets the divider switches, which are static: a new code only moves the loop's
# target, and the loop follows it over microseconds. So q gets the whole TRIM_LD
# period, and its load is the gate of one 80 um switch with its wire.
set_output_delay -clock trim_ld -max 0.0 [get_ports {q[*]}]
set_output_delay -clock trim_ld -min 0.0 [get_ports {q[*]}]
set_load 0.2 [get_ports {q[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
