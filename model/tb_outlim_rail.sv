// OUTLIM rail model testbench

`timescale 1ns / 1ps

module tb_outlim_rail;

  int failures = 0;
  int checks = 0;

  // Compare one real output with its known answer, and refuse NaN or infinity
  task automatic check(input string name, input real got, input real want, input real tolerance);
    checks++;
    if (got != got || got - got != 0.0) begin
      failures++;
      $display("FAIL %s: not a finite number (%g)", name, got);
    end else if (got - want > tolerance || want - got > tolerance) begin
      failures++;
      $display("FAIL %s: %g, expected %g within %g", name, got, want, tolerance);
    end else begin
      $display("pass %s: %g", name, got);
    end
  endtask

  // Charge 1 nF with 1 mA and the limiter far above the rail: 1 V/us
  real charge_in = 1.0e-3, charge_load = 0.0, charge_v, charge_i;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_QUIESCENT(0.0), .V_START(0.0))
    charge (.i_in(charge_in), .i_load(charge_load), .v_rail(charge_v), .i_limit(charge_i));

  // Discharge 1 nF from 2 V into a 0.5 mA load: -0.5 V/us
  real load_in = 0.0, load_load = 0.5e-3, load_v, load_i;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_QUIESCENT(0.0), .V_START(2.0))
    load (.i_in(load_in), .i_load(load_load), .v_rail(load_v), .i_limit(load_i));

  // Discharge 1 pF from 1 V by 1 uA of quiescent draw: -1 V/us
  real quiet_in = 0.0, quiet_load = 0.0, quiet_v, quiet_i;
  outlim_rail #(.C_STORE(1.0e-12), .V_10UA(100.0), .V_1MA(101.0), .I_QUIESCENT(1.0e-6), .V_START(1.0))
    quiet (.i_in(quiet_in), .i_load(quiet_load), .v_rail(quiet_v), .i_limit(quiet_i));

  // Clamp 10 mA on a curve through 3.0 V at 10 uA and 3.1 V at 1 mA: 3.15 V
  real clamp_in = 10.0e-3, clamp_load = 0.0, clamp_v, clamp_i;
  outlim_rail #(.V_10UA(3.0), .V_1MA(3.1), .I_QUIESCENT(0.0), .V_START(3.0))
    clamp (.i_in(clamp_in), .i_load(clamp_load), .v_rail(clamp_v), .i_limit(clamp_i));

  // Clamp 2 mA on the same points bent towards 5 mA: 3.1203 V
  real bent_in = 2.0e-3, bent_load = 0.0, bent_v, bent_i;
  outlim_rail #(.V_10UA(3.0), .V_1MA(3.1), .I_MAX(5.0e-3), .I_QUIESCENT(0.0), .V_START(3.0))
    bent (.i_in(bent_in), .i_load(bent_load), .v_rail(bent_v), .i_limit(bent_i));

  // Hold the rail at the 1 mA point on a 1 F capacitor: the limiter current rises with a 10 ns lag
  real lag_in = 0.0, lag_load = 0.0, lag_v, lag_i;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0), .V_1MA(3.1), .T_LAG(10.0e-9), .I_QUIESCENT(0.0), .V_START(3.1))
    lag (.i_in(lag_in), .i_load(lag_load), .v_rail(lag_v), .i_limit(lag_i));

  // Hold the rail at the 1 mA point with no lag: the limiter current is there at once
  real prompt_in = 0.0, prompt_load = 0.0, prompt_v, prompt_i;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0), .V_1MA(3.1), .T_LAG(0.0), .I_QUIESCENT(0.0), .V_START(3.1))
    prompt (.i_in(prompt_in), .i_load(prompt_load), .v_rail(prompt_v), .i_limit(prompt_i));

  initial begin
    $display("tb_outlim_rail: running");
    #1;
    check("limiter current with no lag", prompt_i, 1.0e-3, 0.001e-3);

    #9;
    check("lag current after one time constant", lag_i, 0.632e-3, 0.005e-3);
    #40;
    check("lag current after five time constants", lag_i, 0.993e-3, 0.005e-3);
    #50;
    check("quiescent discharge after 100 ns", quiet_v, 0.9, 0.002);
    #900;
    check("charge after 1 us", charge_v, 1.0, 0.002);
    check("load discharge after 1 us", load_v, 1.5, 0.002);
    check("limiter current far below the rail", charge_i, 0.0, 1.0e-12);
    check("clamped rail at 10 mA", clamp_v, 3.15, 0.001);
    check("limiter current at 10 mA", clamp_i, 10.0e-3, 0.05e-3);
    check("bent curve at 2 mA", bent_v, 3.1203, 0.001);

    $display("tb_outlim_rail: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "tb_outlim_rail: FAIL");
    $display("tb_outlim_rail: PASS");
    $finish;
  end

endmodule
