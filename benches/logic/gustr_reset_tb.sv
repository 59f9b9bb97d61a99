`timescale 1ns/1ps

// Trim register alone: outputs at X or Z after reset and after its release
module gustr_reset_tb;

  logic rst_n;
  logic ld = 1'b0;
  logic [4:0] d;
  wire [4:0] q;

  int unknown = 0;
  int samples = 0;

  gustr_trim_reg register (
    .rst_n(rst_n), .ld(ld), .d(d), .q(q));

  task automatic count(input string when);
    int bit_index;
    samples++;
    for (bit_index = 0; bit_index < 5; bit_index++)
      if (q[bit_index] === 1'bx || q[bit_index] === 1'bz) begin
        unknown++;
        $display("UNKNOWN q[%0d] = %b %s", bit_index, q[bit_index], when);
      end
  endtask

  initial begin
    // d stays at X unless the run gives +d=BITS
    d = 5'bxxxxx;
    void'($value$plusargs("d=%b", d));

    // Asserted by a nonblocking update at time 0, so that the register's process is
    // already waiting for the edge however the simulator orders them.
    rst_n <= 1'b0;
    #100;
    count("after reset");

    rst_n = 1'b1;
    #100;
    count("after release");

    $display("d = %b", d);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
