`vout_codes_tt.csv` holds the transistors' output at every code (tt, no mismatch, 27 °C, 3.3 V, 1 mA). The tt run of the model bench writes it, and `make model SAVE=1` copies it here together with `model/gustr_model_tt.svh`, whose first line names the commit.

The `register_*.spice` files are made-up registers for `scripts/register_state.tcl`. Each holds the register alone, and `tests/register_state.test` appends the definitions of the kit cells it uses from the PDK's `sky130_fd_sc_hd.spice`, as a mapped netlist carries them. `register_mixed.spice` is a four-bit register whose flip-flops are both kit types (dfrtp_1 for bits 3 and 0, dfstp_1 for bits 2 and 1), listed out of bit order under instance names unlike the synthesised ones, with one instance continued on a `+` line and a buffer that the generator must pass over. `register_no_flip_flop.spice` holds buffers alone, and `register_unknown_flip_flop.spice` has a dfxtp_1, whose storage nodes the generator does not know. The generator must refuse both.
