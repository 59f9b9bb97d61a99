`timescale 1ns/1ps

// Model bench: start-up, the code table at 27 C, and with +code=N the trimmed
// output over temperature and at the corner points, then brown-out and EN low
module gustr_model_tb;
  real vin = 3.3;
  real iload = 1.0e-3;
  real temp = 27.0;
  logic [4:0] trim = 5'd16;
  logic en = 1'b0;
  real vout;
  logic ready;

  int corner_temps[3] = '{-40, 27, 125};
  real corner_vins[2] = '{3.0, 3.6};
  real corner_loads[2] = '{1.0e-4, 2.0e-2};
  realtime start;

  gustr_model dut (.*);

  task automatic show(input string name, input real value);
    $display("model %s %.12e", name, value);
  endtask

  task automatic nominal;
    vin = 3.3;
    iload = 1.0e-3;
    temp = 27.0;
    #1;
  endtask

  initial begin
    // Start-up
    #1000;
    en = 1'b1;
    start = $realtime;
    wait (ready);
    show("t_ready", ($realtime - start) * 1.0e-9);
    #2000000;
    show("vout_started", vout);

    // Code table at 27 C, 3.3 V, 1 mA
    for (int c = 0; c < 32; c++) begin
      trim = c[4:0];
      #1 show($sformatf("code %0d", c), vout);
    end

    if ($value$plusargs("code=%d", trim)) begin
      // Trimmed output over temperature
      for (int t = -40; t <= 125; t += 15) begin
        temp = t;
        #1 show($sformatf("temp %0d", t), vout);
      end

      // Corner points
      foreach (corner_temps[t])
        foreach (corner_vins[v])
          foreach (corner_loads[i]) begin
            temp = corner_temps[t];
            vin = corner_vins[v];
            iload = corner_loads[i];
            #1 show($sformatf("point %0d %0d %0d", corner_temps[t], $rtoi(vin * 1.0e3 + 0.5),
                              $rtoi(iload * 1.0e6 + 0.5)), vout);
          end
      nominal();
    end

    // Brown-out drops READY at once and restarts the ramp
    vin = 1.0;
    #1 show("ready_brownout", ready);
    show("vout_brownout", vout);
    vin = 3.3;
    start = $realtime;
    wait (ready);
    show("t_ready_restart", ($realtime - start) * 1.0e-9);
    #2000000;
    show("vout_restarted", vout);

    // EN low
    en = 1'b0;
    #1 show("ready_off", ready);
    show("vout_off", vout);
    $finish;
  end
endmodule
