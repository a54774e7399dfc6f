// OUTLIM rail model over a millisecond of chip-level use

`timescale 1ns / 1ps

module tb_record;

  // Model parameters, set with iverilog -P
  parameter real V_PG_RISE = 1.31;
  parameter real V_PG_FALL = 1.085;
  parameter real T_PG_RISE = 4.0e-6;
  parameter real T_PG_FALL = 4.0e-6;
  parameter real V_10UA = 3.07;
  parameter real V_1MA = 3.15;
  parameter real I_IDLE = 0.16e-6;
  parameter real I_CEILING = 30.0e-3;
  parameter real T_LAG = 7.0e-9;
  parameter real I_QUIESCENT = 0.25e-6;
  parameter real R_SWITCH = 300.0;
  parameter real T_STEP = 1.0e-9;

  // 300 uA of rectified current, and a 10 mA surge of 2 us with 10 ns edges every 100 us from 50 us on
  localparam real I_RECTIFIED = 300.0e-6;
  localparam real I_SURGE = 10.0e-3;
  localparam real I_LOAD = 100.0e-6;
  localparam real STEP_NS = T_STEP * 1.0e9;
  localparam longint STEPS = longint'(1.0e6 / STEP_NS);

  real i_in = I_RECTIFIED, i_load = I_LOAD, v_rail, v_load, i_limit;
  logic [1:0] trim = 2'b10;
  logic pgood;
  real peak = 0.0;
  longint steps = 0;
  int rises = 0;

  outlim_rail #(.V_10UA(V_10UA), .V_1MA(V_1MA), .I_IDLE(I_IDLE), .I_CEILING(I_CEILING), .T_LAG(T_LAG),
                .I_QUIESCENT(I_QUIESCENT), .V_PG_RISE(V_PG_RISE), .V_PG_FALL(V_PG_FALL), .T_PG_RISE(T_PG_RISE),
                .T_PG_FALL(T_PG_FALL), .R_SWITCH(R_SWITCH), .V_START(0.0), .T_STEP(T_STEP))
    rail (.i_in(i_in), .i_load(i_load), .trim(trim), .v_rail(v_rail), .v_load(v_load), .i_limit(i_limit),
          .pgood(pgood));

  always @(posedge pgood) rises++;

  // Surge current at a time t (ns) after the start of a surge
  function automatic real surge(input real t);
    if (t <= 0.0 || t >= 2020.0) surge = 0.0;
    else if (t < 10.0) surge = I_SURGE * t / 10.0;
    else if (t <= 2010.0) surge = I_SURGE;
    else surge = I_SURGE * (2020.0 - t) / 10.0;
  endfunction

  // Set the input along one edge of a surge, half a step before each model step, so that the two never race
  task automatic follow(input real start, input real from, input real to);
    for (real t = start + from + STEP_NS; t < start + to + STEP_NS; t = t + STEP_NS) begin
      #(t - 0.5 * STEP_NS - $realtime);
      i_in = I_RECTIFIED + surge(t - start);
    end
  endtask

  // Drive the ten surges, touching the input on their edges only
  initial begin
    for (int k = 0; k < 10; k++) begin
      follow(50000.0 + 100000.0 * k, 0.0, 10.0);
      follow(50000.0 + 100000.0 * k, 2010.0, 2020.0);
    end
  end

  // Count the model steps and take the peak half a step after each, failing at once on a rail that is not finite
  initial begin
    $display("tb_record: running %0d steps of %g s", STEPS, T_STEP);
    #(0.5 * STEP_NS);
    repeat (STEPS) begin
      #(STEP_NS);
      steps++;
      if (!(v_rail <= peak)) begin
        peak = v_rail;
        if (!(peak - peak == 0.0)) $fatal(1, "tb_record: rail not finite (%g) after %0d steps", peak, steps);
      end
    end
    if (!(v_rail - v_rail == 0.0)) $fatal(1, "tb_record: rail not finite (%g) at the end", v_rail);
    $display("record_steps = %0d", steps);
    $display("record_final_v = %.6f", v_rail);
    $display("record_pgood_rises = %0d", rises);
    $display("record_peak_v = %.6f", peak);
    $finish;
  end

endmodule
