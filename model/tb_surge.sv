// OUTLIM rail model under the surge of the surge bench

`timescale 1ns / 1ps

module tb_surge;

  // Limiter parameters, set with iverilog -P from the transistor runs
  parameter real V_10UA = 3.07;
  parameter real V_1MA = 3.15;
  parameter real I_MAX = 1.0e9;
  parameter real T_LAG = 7.0e-9;
  parameter real I_QUIESCENT = 0.4e-6;

  // 10 mA with 10 ns edges, held 2 us, from a 2.5 V rail
  localparam real I_SURGE = 10.0e-3;
  localparam real V_REST = 2.5;

  real i_in = 0.0, i_load = 0.0, v_rail, i_limit;
  real peak = 0.0, settled_sum = 0.0;
  int settled_count = 0;

  outlim_rail #(.V_10UA(V_10UA), .V_1MA(V_1MA), .I_MAX(I_MAX), .T_LAG(T_LAG), .I_QUIESCENT(I_QUIESCENT), .V_START(V_REST))
    rail (.i_in(i_in), .i_load(i_load), .v_rail(v_rail), .i_limit(i_limit));

  // Ramp the surge in 100 steps of 0.1 ns on each edge
  initial begin
    #1000;
    repeat (100) #0.1 i_in = i_in + I_SURGE / 100.0;
    i_in = I_SURGE;
    #2000;
    repeat (100) #0.1 i_in = i_in - I_SURGE / 100.0;
    i_in = 0.0;
  end

  // Take the peak over the surge and the average over its last 100 ns
  always #0.1 begin
    if ($realtime > 1000.0 && $realtime <= 3010.0 && v_rail > peak) peak = v_rail;
    if ($realtime > 2910.0 && $realtime <= 3010.0) begin
      settled_sum = settled_sum + v_rail;
      settled_count++;
    end
  end

  // Write the rail every nanosecond for the datasheet plot
  integer waveform;
  initial waveform = $fopen("tb_surge_rail.txt", "w");
  always #1 $fwrite(waveform, "%e %e\n", $realtime * 1.0e-9, v_rail);

  initial begin
    #3500;
    $fclose(waveform);
    if (settled_count == 0 || settled_sum != settled_sum || peak != peak || peak - peak != 0.0)
      $fatal(1, "tb_surge: no finite rail over the surge");
    $display("peak_v = %.6f", peak);
    $display("settled_v = %.6f", settled_sum / settled_count);
    $finish;
  end

endmodule
