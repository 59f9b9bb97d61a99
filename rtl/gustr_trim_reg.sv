// Trim code register of the divider switches, in the VOUT domain.
// We load the code on d on every rising edge of ld (TRIM_LD) and hold it on q until the next edge.
// While rst_n (READY) is low the register is held at 10000, the nominal code, so a domain that
// has just come up or browned out starts at mid-range and waits for the code to be loaded again.
module gustr_trim_reg (
`ifdef USE_POWER_PINS
  inout  wire       VPWR,
  inout  wire       VGND,
`endif
  input  wire       rst_n,
  input  wire       ld,
  input  wire [4:0] d,
  output logic [4:0] q
);

  localparam logic [4:0] RESET_CODE = 5'b10000;

  always_ff @(posedge ld or negedge rst_n)
    if (!rst_n)
      q <= RESET_CODE;
    else
      q <= d;

endmodule
