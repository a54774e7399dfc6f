// OUTLIM rail model under the surge of the surge bench

`timescale 1ns / 1ps

module tb_surge;

  // Limiter parameters, set with iverilog -P from the transistor runs
  parameter real V_10UA = 3.07;
  parameter real V_1MA = 3.15;
  parameter real I_IDLE = 0.16e-6;
  parameter real I_CEILING = 30.0e-3;
  parameter real T_LAG = 7.0e-9;
  parameter real I_QUIESCENT = 0.25e-6;
  parameter real I_SURGE = 10.0e-3;
  parameter real T_STEP = 1.0e-9;

  // Surge with 10 ns edges from 1 us to 3.01 us, from a 2.5 V rail
  localparam real V_REST = 2.5;
  localparam real HALF_STEP_NS = 0.5 * T_STEP * 1.0e9;

  real i_in = 0.0, i_load = 0.0, v_rail, v_load, i_limit;
  logic [1:0] trim = 2'b10;
  logic pgood;
  real peak = 0.0, settled_sum = 0.0;
  int settled_count = 0;

  outlim_rail #(.V_10UA(V_10UA), .V_1MA(V_1MA), .I_IDLE(I_IDLE), .I_CEILING(I_CEILING), .T_LAG(T_LAG),
                .I_QUIESCENT(I_QUIESCENT), .V_START(V_REST), .T_STEP(T_STEP))
    rail (.i_in(i_in), .i_load(i_load), .trim(trim), .v_rail(v_rail), .v_load(v_load), .i_limit(i_limit),
          .pgood(pgood));

  // Surge current at time t (ns), as the pwl source of the transistor deck
  function automatic real surge(input real t);
    if (t <= 1000.0 || t >= 3020.0) surge = 0.0;
    else if (t < 1010.0) surge = I_SURGE * (t - 1000.0) / 10.0;
    else if (t <= 3010.0) surge = I_SURGE;
    else surge = I_SURGE * (3020.0 - t) / 10.0;
  endfunction

  // Drive and sample half a step away from the model's own steps, so that the two never race
  // The input is set to its value at the model's next step, and the rail read is the one of the last step.
  initial begin
    #(HALF_STEP_NS);
    forever begin
      i_in = surge($realtime + HALF_STEP_NS);
      if ($realtime > 1000.0 && $realtime <= 3010.0 && v_rail > peak) peak = v_rail;
      if ($realtime > 2910.0 && $realtime <= 3010.0) begin
        settled_sum = settled_sum + v_rail;
        settled_count++;
      end
      #(T_STEP * 1.0e9);
    end
  end

  // Write the rail every nanosecond for the datasheet plot
  integer waveform;
  initial waveform = $fopen("tb_surge_rail.txt", "w");
  always #1 $fwrite(waveform, "%e %e\n", $realtime * 1.0e-9, v_rail);

  initial begin
    $display("tb_surge: running");
    #3500;
    $fclose(waveform);
    if (settled_count == 0 || settled_sum != settled_sum || settled_sum - settled_sum != 0.0 || peak != peak
        || peak - peak != 0.0)
      $fatal(1, "tb_surge: no finite rail over the surge");
    $display("peak_v = %.6f", peak);
    $display("settled_v = %.6f", settled_sum / settled_count);
    $finish;
  end

endmodule
