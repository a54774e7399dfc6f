// OUTLIM rail model on the power-good thresholds ramp

`timescale 1ns / 1ps

module tb_ramp;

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

  localparam real R_SUPPLY = 100.0;
  localparam real V_REST = 1.05;
  localparam real STEP_NS = T_STEP * 1.0e9;

  real i_in = 0.0, i_load = 0.0, v_rail, v_load, i_limit;
  logic [1:0] trim = 2'b10;
  logic pgood;
  logic last_pgood = 1'b0;
  real rise_v, fall_v;

  outlim_rail #(.V_10UA(V_10UA), .V_1MA(V_1MA), .I_IDLE(I_IDLE), .I_CEILING(I_CEILING), .T_LAG(T_LAG),
                .I_QUIESCENT(I_QUIESCENT), .V_PG_RISE(V_PG_RISE), .V_PG_FALL(V_PG_FALL), .T_PG_RISE(T_PG_RISE),
                .T_PG_FALL(T_PG_FALL), .R_SWITCH(R_SWITCH), .V_START(V_REST), .T_STEP(T_STEP))
    rail (.i_in(i_in), .i_load(i_load), .trim(trim), .v_rail(v_rail), .v_load(v_load), .i_limit(i_limit),
          .pgood(pgood));

  // Source voltage at time t (ns), as vsup of the thresholds deck
  function automatic real supply(input real t);
    if (t <= 5000.0) supply = 1.05;
    else if (t <= 95000.0) supply = 1.05 + 0.45 * (t - 5000.0) / 90000.0;
    else if (t <= 100000.0) supply = 1.5;
    else if (t <= 210000.0) supply = 1.5 - 0.55 * (t - 100000.0) / 110000.0;
    else supply = 0.95;
  endfunction

  // Feed the rail through 100 Ohm half a step off the model's steps, so that the two never race
  // The current is taken from the last rail, which is stable for steps well below the 100 ns of 100 Ohm on 1 nF.
  // The flag's edges are taken in the same loop, with the rail of the step that moved the flag.
  initial begin
    rise_v = $bitstoreal(64'h7ff8_0000_0000_0000);
    fall_v = rise_v;
    #(0.5 * STEP_NS);
    forever begin
      if (pgood === 1'b1 && last_pgood === 1'b0 && rise_v != rise_v) rise_v = v_rail;
      if (pgood === 1'b0 && last_pgood === 1'b1 && fall_v != fall_v) fall_v = v_rail;
      last_pgood = pgood;
      i_in = (supply($realtime + 0.5 * STEP_NS) - v_rail) / R_SUPPLY;
      #(STEP_NS);
    end
  end

  // Write the rail and the flag every 100 ns for the datasheet plot
  integer waveform;
  initial waveform = $fopen("tb_ramp.txt", "w");
  always #100 $fwrite(waveform, "%e %e %0d\n", $realtime * 1.0e-9, v_rail, pgood);

  initial begin
    $display("tb_ramp: running");
    #215000;
    $fclose(waveform);
    if (rise_v != rise_v || rise_v - rise_v != 0.0) $fatal(1, "tb_ramp: the flag never rose");
    if (fall_v != fall_v || fall_v - fall_v != 0.0) $fatal(1, "tb_ramp: the flag never fell");
    $display("rise_v = %.6f", rise_v);
    $display("fall_v = %.6f", fall_v);
    $finish;
  end

endmodule
