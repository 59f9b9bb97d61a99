`timescale 1ns/1ps

// Trim register around the real-number model, with READY as its reset
module gustr_logic_tb;

  localparam int RESET_CODE = 16;
  localparam real TOLERANCE = 0.005;
  localparam real VIN_NOMINAL = 3.3;
  localparam real VIN_BROWNOUT = 0.8;

  real vin = 0.0;
  real iload = 1.0e-3;
  real temp = 27.0;
  logic en = 1'b0;
  logic ld = 1'b0;
  logic [4:0] d = 5'd0;

  real vout;
  logic ready;
  wire rst_n;
  wire [4:0] q;

  int checks = 0;
  int failures = 0;
  realtime ready_at;

  // code_vout(code), the transistors' VOUT per code, written by benches/logic.tcl
  `include "expected_vout.svh"

  gustr_model model (
    .vin(vin), .iload(iload), .temp(temp),
    .trim(q), .en(en),
    .vout(vout), .ready(ready));

  // READY reaches rst_n 1 ps late. The RTL reset acts on the falling edge only, so a
  // READY that is already low when the simulation starts would leave the register at X.
  assign #0.001 rst_n = ready;

  gustr_trim_reg register (
    .rst_n(rst_n), .ld(ld), .d(d), .q(q));

  // Checks
  task automatic fail(input string step, input string what);
    failures++;
    $display("FAIL %s: %s (at %0.3f us)", step, what, $realtime / 1000.0);
  endtask

  task automatic check_code(input string step, input int expected);
    checks++;
    if (q !== expected[4:0])
      fail(step, $sformatf("held code %b, expected %b", q, expected[4:0]));
  endtask

  task automatic check_vout(input string step, input real expected);
    checks++;
    if (!(vout >= expected - TOLERANCE && vout <= expected + TOLERANCE))
      fail(step, $sformatf("VOUT %0.4f V, expected %0.4f V within %0.0f mV",
                           vout, expected, TOLERANCE * 1000.0));
  endtask

  task automatic check_ready(input string step, input logic expected);
    checks++;
    if (ready !== expected)
      fail(step, $sformatf("READY %b, expected %b", ready, expected));
  endtask

  // One TRIM_LD pulse, 50 ns high, with the code set up 100 ns ahead of the edge
  task automatic load(input int code);
    d = code[4:0];
    #100;
    ld = 1'b1;
    #50;
    ld = 1'b0;
    #50;
  endtask

  always @(posedge ready)
    ready_at = $realtime;

  // READY rise, polled every 100 ns up to limit_us
  task automatic wait_ready(input string step, input int limit_us);
    int polls;
    for (polls = 0; polls < limit_us * 10 && ready !== 1'b1; polls++)
      #100;
    checks++;
    if (ready !== 1'b1) begin
      fail(step, $sformatf("READY still low %0d us later", limit_us));
      ready_at = $realtime;
    end
  endtask

  // Wait until offset after the last READY rise
  task automatic after_ready(input realtime offset);
    if (ready_at + offset > $realtime)
      #(ready_at + offset - $realtime);
  endtask

  // Loads while READY is high, each checked 300 us after its edge
  task automatic load_and_check(input string step, input int code);
    load(code);
    #300us;
    check_code(step, code);
    check_vout(step, code_vout(code));
  endtask

  task automatic ramp_vin(input real target);
    real start;
    int index;
    start = vin;
    for (index = 1; index <= 20; index++) begin
      #100;
      vin = start + (target - start) * index / 20.0;
    end
  endtask

  initial begin
    // Supply up, EN low
    vin = VIN_NOMINAL;
    #5us;
    check_ready("EN low", 1'b0);
    check_code("EN low", RESET_CODE);
    check_vout("EN low", 0.0);

    load(3);
    #1us;
    check_code("load offered with EN low", RESET_CODE);

    // Enable, a load before READY, then the first loads
    en = 1'b1;
    #20us;
    check_ready("20 us after EN", 1'b0);
    load(5);
    #1us;
    check_code("load offered before READY", RESET_CODE);

    wait_ready("start-up", 1000);
    after_ready(10us);
    check_code("after READY", RESET_CODE);
    // The first edge comes at the earliest time allowed, 20 us after READY.
    after_ready(20us - 100);
    load_and_check("load of code 0, 20 us after READY", 0);
    load_and_check("load of code 31", 31);
    load_and_check("load of code 21", 21);

    // EN low, a load offered meanwhile, and re-enable
    en = 1'b0;
    #1us;
    check_ready("1 us after EN falls", 1'b0);
    check_code("1 us after EN falls", RESET_CODE);
    load(9);
    #300us;
    check_code("load offered with EN low after use", RESET_CODE);
    check_vout("EN low after use", 0.0);

    en = 1'b1;
    wait_ready("re-enable", 1000);
    after_ready(10us);
    check_code("after READY on re-enable", RESET_CODE);
    after_ready(100us - 100);
    load_and_check("reload of code 9, 100 us after READY", 9);

    // Brown-out to 0.8 V and back, with a load offered at the bottom
    ramp_vin(VIN_BROWNOUT);
    #20us;
    check_ready("brown-out", 1'b0);
    check_code("brown-out", RESET_CODE);
    load(27);
    #20us;
    check_code("load offered during the brown-out", RESET_CODE);
    ramp_vin(VIN_NOMINAL);

    wait_ready("after the brown-out", 1000);
    after_ready(10us);
    check_code("after READY after the brown-out", RESET_CODE);
    after_ready(180us);
    check_code("code 16 after the brown-out", RESET_CODE);
    check_vout("code 16 after the brown-out", code_vout(RESET_CODE));
    // The reload comes at the latest edge allowed, 200 us after READY.
    after_ready(200us - 100);
    load_and_check("reload of code 21, 200 us after READY", 21);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("logic_tb: still running at 20 ms");
    $finish;
  end

endmodule
