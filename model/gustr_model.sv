`timescale 1ns/1ps

// Real-number model of the GUSTR regulator for logic benches. The loop holds the
// divider tap at the reference's feedback voltage, so the output is VFB(T) over the
// divider ratio of the trim code, moved by the line and load terms and limited by
// the pass device's dropout. EN with VIN above the start-up block's threshold starts
// a ramp after a dead time and raises READY a fixed delay later, and losing either
// drops READY and the output at once. The parameters come from block runs at one
// corner (benches/model.tcl) and are read from an include file, by default
// gustr_model_tt.svh, so the model folder goes on the include path.
module gustr_model (
  input  real        vin,     // V
  input  real        iload,   // A, into the load
  input  real        temp,    // degC
  input  logic [4:0] trim,    // register output, T4..T0
  input  logic       en,
  output real        vout,    // V
  output logic       ready
);

`ifndef GUSTR_MODEL_PARAMS
`define GUSTR_MODEL_PARAMS "gustr_model_tt.svh"
`endif
`include `GUSTR_MODEL_PARAMS

  localparam real K_OVER_Q = 8.617333262e-5;  // V/K
  localparam real KELVIN = 273.15;
  localparam real ROOM = 27.0;
  localparam real COLD = -40.0;
  localparam real HOT = 125.0;
  localparam real VIN_NOMINAL = 3.3;
  localparam real ILOAD_NOMINAL = 1.0e-3;
  localparam real ILOAD_HEAVY = 20.0e-3;
  localparam real RAMP_STEP_NS = 1000.0;

  // Junction leakage, relative to 125 C
  function automatic real leakage(input real t);
    return $exp(LEAKAGE_GAP / K_OVER_Q * (1.0 / (HOT + KELVIN) - 1.0 / (t + KELVIN)));
  endfunction

  // Reference
  function automatic real feedback_voltage(input real t);
    real dt;
    dt = t - ROOM;
    return VFB_ZERO_KELVIN + VFB_KT_FACTOR * K_OVER_Q * (t + KELVIN)
         + dt * dt * (VFB_CURVE2 + dt * (VFB_CURVE3 + dt * (VFB_CURVE4 + dt * VFB_CURVE5)))
         + VFB_LEAKAGE * leakage(t);
  endfunction

  // Divider
  function automatic real divider_ratio(input logic [4:0] code, input real t);
    real dt;
    dt = t - ROOM;
    return divider_ratio_27(code) * (1.0 + dt * (divider_tc1(code) + dt * divider_tc2(code)))
         + divider_leakage(code) * leakage(t);
  endfunction

  // Line and load, quadratic through the cold, room and hot runs
  function automatic real over_temp(input real t, input real at_cold, input real at_room,
                                    input real at_hot);
    return at_cold * (t - ROOM) * (t - HOT) / ((COLD - ROOM) * (COLD - HOT))
         + at_room * (t - COLD) * (t - HOT) / ((ROOM - COLD) * (ROOM - HOT))
         + at_hot * (t - COLD) * (t - ROOM) / ((HOT - COLD) * (HOT - ROOM));
  endfunction

  // The loop gain falls with the pass device's transconductance at light load, so
  // the output moves about eight times more per milliampere below 1 mA than above,
  // and the load term has two slopes. The line sensitivity is taken as linear in
  // the load between its 1 and 20 mA values.
  function automatic real load_drop(input real i, input real t);
    if (i < ILOAD_NOMINAL)
      return over_temp(t, ROUT_LIGHT_COLD, ROUT_LIGHT_ROOM, ROUT_LIGHT_HOT) * (i - ILOAD_NOMINAL);
    return over_temp(t, ROUT_HEAVY_COLD, ROUT_HEAVY_ROOM, ROUT_HEAVY_HOT) * (i - ILOAD_NOMINAL);
  endfunction

  function automatic real line_sensitivity(input real i, input real t);
    real light, heavy;
    light = over_temp(t, LINE_COLD, LINE_ROOM, LINE_HOT);
    heavy = over_temp(t, LINE_HEAVY_COLD, LINE_HEAVY_ROOM, LINE_HEAVY_HOT);
    return light + (heavy - light) * (i - ILOAD_NOMINAL) / (ILOAD_HEAVY - ILOAD_NOMINAL);
  endfunction

  function automatic real regulated(input real v, input real i, input real t,
                                    input logic [4:0] code);
    if ($isunknown(code))
      return 0.0;
    return feedback_voltage(t) / divider_ratio(code, t)
         + line_sensitivity(i, t) * (v - VIN_NOMINAL) - load_drop(i, t);
  endfunction

  function automatic real target(input real v, input real i, input real t,
                                 input logic [4:0] code);
    real limit;
    limit = v - over_temp(t, DROPOUT_COLD, DROPOUT_ROOM, DROPOUT_HOT) * i;
    if (limit < 0.0)
      limit = 0.0;
    return regulated(v, i, t, code) < limit ? regulated(v, i, t, code) : limit;
  endfunction

  // Enable, supply and start-up state
  logic powered = 1'b0;
  logic ramp_done = 1'b0;
  realtime powered_at = 0.0;
  real settled = 0.0;
  real ramp = 0.0;
  real elapsed_ns = 0.0;

  initial begin
    vout = 0.0;
    ready = 1'b0;
  end

  task automatic settle;
    if (!en || vin < VIN_READY_FALL) begin
      powered = 1'b0;
      ramp_done = 1'b0;
    end else if (!powered && vin >= VIN_READY_RISE) begin
      powered = 1'b1;
      powered_at = $realtime;
    end

    settled = target(vin, iload, temp, trim);
    elapsed_ns = powered ? $realtime - powered_at : 0.0;
    ramp = (elapsed_ns * 1.0e-9 - T_DEAD) * RAMP_RATE;
    if (powered && ramp >= settled)
      ramp_done = 1'b1;

    // 1 ps of slack, the time resolution, so that a step rounded onto the
    // delay still counts as reaching it
    ready = powered && elapsed_ns >= T_READY * 1.0e9 - 0.001;
    if (!powered)
      vout = 0.0;
    else if (ramp_done)
      vout = settled;
    else
      vout = ramp > 0.0 ? ramp : 0.0;
  endtask

  // The ramp and the READY delay are stepped in time, so the next step lands
  // exactly on the READY delay.
  function automatic real next_step_ns();
    real to_ready;
    to_ready = T_READY * 1.0e9 - elapsed_ns;
    return (!ready && to_ready < RAMP_STEP_NS) ? to_ready : RAMP_STEP_NS;
  endfunction

  initial forever begin
    settle();
    @(vin, iload, temp, trim, en);
  end

  // The step is never below 1 ps, so Verilator's zero-delay warning is off here.
  initial forever begin
    wait (powered && !(ready && ramp_done));
    /* verilator lint_off ZERODLY */
    #(next_step_ns()) settle();
    /* verilator lint_on ZERODLY */
  end

endmodule
