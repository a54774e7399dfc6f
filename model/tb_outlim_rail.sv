// OUTLIM rail model testbench

`timescale 1ns / 1ps

// Rail surged from 2.5 V at 1 us with a 10 ns edge, on the tt points with its own ceiling and lag
module surge_probe #(
  parameter real I_SURGE = 10.0e-3,
  parameter real I_CEILING = 60.0e-3,
  parameter real T_LAG = 0.0,
  parameter real T_STEP = 1.0e-9
) (
  output real v_rail,  // rail (V)
  output real peak     // highest rail since the edge began (V)
);
  localparam real STEP_NS = T_STEP * 1.0e9;

  real i_in = 0.0, i_load = 0.0, v_load, i_limit;
  logic [1:0] trim = 2'b10;
  logic pgood;

  outlim_rail #(.V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .I_CEILING(I_CEILING), .T_LAG(T_LAG),
                .I_QUIESCENT(0.0), .V_START(2.5), .T_STEP(T_STEP))
    rail (.i_in(i_in), .i_load(i_load), .trim(trim), .v_rail(v_rail), .v_load(v_load), .i_limit(i_limit),
          .pgood(pgood));

  // Drive half a step ahead of the model with the surge at its next step, and track the peak
  initial begin
    peak = 0.0;
    #(0.5 * STEP_NS);
    forever begin
      if ($realtime + 0.5 * STEP_NS >= 1010.0) i_in = I_SURGE;
      else if ($realtime + 0.5 * STEP_NS > 1000.0) i_in = I_SURGE * ($realtime + 0.5 * STEP_NS - 1000.0) / 10.0;
      if ($realtime > 1000.0 && v_rail > peak) peak = v_rail;
      #(STEP_NS);
    end
  end
endmodule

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

  // Compare the flag with its known state, X included
  task automatic check_flag(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %b, expected %b", name, got, want);
    end else begin
      $display("pass %s: %b", name, got);
    end
  endtask

  // Require NaN, for the outputs of a model with an unknown trim
  task automatic check_nan(input string name, input real got);
    checks++;
    if (got == got) begin
      failures++;
      $display("FAIL %s: %g, expected NaN", name, got);
    end else begin
      $display("pass %s: %g", name, got);
    end
  endtask

  // Slopes and draws

  // Charge 1 nF with 1 mA and the limiter far above the rail: 1 V/us
  real charge_in = 1.0e-3, charge_load = 0.0, charge_v, charge_vload, charge_i;
  logic [1:0] charge_trim = 2'b10;
  logic charge_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .V_START(0.0),
                .T_STEP(10.0e-9))
    charge (.i_in(charge_in), .i_load(charge_load), .trim(charge_trim), .v_rail(charge_v), .v_load(charge_vload),
            .i_limit(charge_i), .pgood(charge_pg));

  // Discharge 1 nF from 2 V into a 0.5 mA load with the flag high: -0.5 V/us, VLOAD 150 mV below the rail
  real load_in = 0.0, load_load = 0.5e-3, load_v, load_vload, load_i;
  logic [1:0] load_trim = 2'b10;
  logic load_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .V_START(2.0),
                .T_STEP(10.0e-9))
    load (.i_in(load_in), .i_load(load_load), .trim(load_trim), .v_rail(load_v), .v_load(load_vload),
          .i_limit(load_i), .pgood(load_pg));

  // Offer the same load at 1.2 V, where the flag is low: the rail stays, VLOAD is 0
  real off_in = 0.0, off_load = 0.5e-3, off_v, off_vload, off_i;
  logic [1:0] off_trim = 2'b10;
  logic off_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .V_START(1.2),
                .T_STEP(10.0e-9))
    off (.i_in(off_in), .i_load(off_load), .trim(off_trim), .v_rail(off_v), .v_load(off_vload),
         .i_limit(off_i), .pgood(off_pg));

  // Discharge 1 pF from 1 V by 1 uA of quiescent draw: -1 V/us down to 0.1 V at 0.9 us, then a 100 ns decay
  // towards 0 V. Backward Euler at 10 ns divides the rail by 1 + 10 ns 1 uA / (1 pF 0.1 V) = 1.1 a step there,
  // to 0.1 V / 1.1^10 = 38.55 mV at 1 us (36.8 mV in continuous time).
  real quiet_in = 0.0, quiet_load = 0.0, quiet_v, quiet_vload, quiet_i;
  logic [1:0] quiet_trim = 2'b10;
  logic quiet_pg;
  outlim_rail #(.C_STORE(1.0e-12), .V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(1.0e-6),
                .V_START(1.0), .T_STEP(10.0e-9))
    quiet (.i_in(quiet_in), .i_load(quiet_load), .trim(quiet_trim), .v_rail(quiet_v), .v_load(quiet_vload),
           .i_limit(quiet_i), .pgood(quiet_pg));

  // Limiter curve

  // Clamp 10 mA on the exponential through 3.0 V at 10 uA and 3.1 V at 1 mA, a decade per 50 mV: 3.15 V
  real clamp_in = 10.0e-3, clamp_load = 0.0, clamp_v, clamp_vload, clamp_i;
  logic [1:0] clamp_trim = 2'b10;
  logic clamp_pg;
  outlim_rail #(.V_10UA(3.0), .V_1MA(3.1), .I_IDLE(0.0), .I_CEILING(1.0e9), .I_QUIESCENT(0.0), .V_START(3.0),
                .T_STEP(10.0e-9))
    clamp (.i_in(clamp_in), .i_load(clamp_load), .trim(clamp_trim), .v_rail(clamp_v), .v_load(clamp_vload),
           .i_limit(clamp_i), .pgood(clamp_pg));

  // Clamp 2 mA on the same points bent towards 5 mA
  //   A = 1/1 mA - 1/5 mA = 800/A, V_SLOPE = 0.1 V / ln((1e5 - 200) / 800) = 20.72 mV
  //   v = 3.1 V + V_SLOPE ln(800 / (500 - 200)) = 3.1203 V
  real bent_in = 2.0e-3, bent_load = 0.0, bent_v, bent_vload, bent_i;
  logic [1:0] bent_trim = 2'b10;
  logic bent_pg;
  outlim_rail #(.V_10UA(3.0), .V_1MA(3.1), .I_IDLE(0.0), .I_CEILING(5.0e-3), .I_QUIESCENT(0.0), .V_START(3.0),
                .T_STEP(10.0e-9))
    bent (.i_in(bent_in), .i_load(bent_load), .trim(bent_trim), .v_rail(bent_v), .v_load(bent_vload),
          .i_limit(bent_i), .pgood(bent_pg));

  // Hold the rail on 1 F at the tt points with the idle term and the ceiling: 10 uA at 3.0716 V, 1 mA at 3.1551 V
  real low_in = 0.0, low_load = 0.0, low_v, low_vload, low_i;
  logic [1:0] low_trim = 2'b10;
  logic low_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0716), .V_1MA(3.1551), .T_LAG(0.0), .I_QUIESCENT(0.0), .V_START(3.0716),
                .T_STEP(10.0e-9))
    low (.i_in(low_in), .i_load(low_load), .trim(low_trim), .v_rail(low_v), .v_load(low_vload),
         .i_limit(low_i), .pgood(low_pg));

  real high_in = 0.0, high_load = 0.0, high_v, high_vload, high_i;
  logic [1:0] high_trim = 2'b10;
  logic high_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0716), .V_1MA(3.1551), .T_LAG(0.0), .I_QUIESCENT(0.0), .V_START(3.1551),
                .T_STEP(10.0e-9))
    high (.i_in(high_in), .i_load(high_load), .trim(high_trim), .v_rail(high_v), .v_load(high_vload),
          .i_limit(high_i), .pgood(high_pg));

  // Hold the rail on 1 F at 2.5 V and 1.25 V: the idle term gives I_IDLE and half of it, 0.16 uA and 0.08 uA
  real idle_in = 0.0, idle_load = 0.0, idle_v, idle_vload, idle_i;
  logic [1:0] idle_trim = 2'b10;
  logic idle_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .T_LAG(0.0), .I_QUIESCENT(0.0),
                .V_START(2.5), .T_STEP(10.0e-9))
    idle (.i_in(idle_in), .i_load(idle_load), .trim(idle_trim), .v_rail(idle_v), .v_load(idle_vload),
          .i_limit(idle_i), .pgood(idle_pg));

  real half_in = 0.0, half_load = 0.0, half_v, half_vload, half_i;
  logic [1:0] half_trim = 2'b10;
  logic half_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .T_LAG(0.0), .I_QUIESCENT(0.0),
                .V_START(1.25), .T_STEP(10.0e-9))
    half (.i_in(half_in), .i_load(half_load), .trim(half_trim), .v_rail(half_v), .v_load(half_vload),
          .i_limit(half_i), .pgood(half_pg));

  // Hold the rail on 1 F at 3.8 V: I_CEILING plus the idle term's 0.24 uA, the exponential term being 1e-13 A short
  real ceiling_in = 0.0, ceiling_load = 0.0, ceiling_v, ceiling_vload, ceiling_i;
  logic [1:0] ceiling_trim = 2'b10;
  logic ceiling_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .I_CEILING(30.0e-3), .T_LAG(0.0),
                .I_QUIESCENT(0.0), .V_START(3.8), .T_STEP(10.0e-9))
    ceiling (.i_in(ceiling_in), .i_load(ceiling_load), .trim(ceiling_trim), .v_rail(ceiling_v),
             .v_load(ceiling_vload), .i_limit(ceiling_i), .pgood(ceiling_pg));

  // Lag

  // Hold the rail at the 1 mA point on 1 F: the limiter current rises with a 10 ns lag
  // Backward Euler at 1 ns gives 1 mA (1 - 1.1^-n): 0.6145 mA after 10 ns and 0.9915 mA after 50 ns, against
  // 0.632 mA and 0.9933 mA in continuous time.
  real lag_in = 0.0, lag_load = 0.0, lag_v, lag_vload, lag_i;
  logic [1:0] lag_trim = 2'b10;
  logic lag_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0), .V_1MA(3.1), .I_IDLE(0.0), .T_LAG(10.0e-9), .I_QUIESCENT(0.0),
                .V_START(3.1))
    lag (.i_in(lag_in), .i_load(lag_load), .trim(lag_trim), .v_rail(lag_v), .v_load(lag_vload),
         .i_limit(lag_i), .pgood(lag_pg));

  // Hold the rail at the 1 mA point with no lag: the limiter current is there at once
  real prompt_in = 0.0, prompt_load = 0.0, prompt_v, prompt_vload, prompt_i;
  logic [1:0] prompt_trim = 2'b10;
  logic prompt_pg;
  outlim_rail #(.C_STORE(1.0), .V_10UA(3.0), .V_1MA(3.1), .I_IDLE(0.0), .T_LAG(0.0), .I_QUIESCENT(0.0),
                .V_START(3.1), .T_STEP(10.0e-9))
    prompt (.i_in(prompt_in), .i_load(prompt_load), .trim(prompt_trim), .v_rail(prompt_v), .v_load(prompt_vload),
            .i_limit(prompt_i), .pgood(prompt_pg));

  // Trim

  // Clamp 10 mA on the tt curve at codes 2'b10, 2'b11 and 2'b00
  //   A = 966.87/A, V_SLOPE = 17.925 mV, v = V_1MA - (code - 2) V_TRIM_STEP + V_SLOPE ln(A / (1/i - 1/I_CEILING))
  //   code 2'b10: 3.2030 V, code 2'b11 41 mV lower, code 2'b00 82 mV higher
  real trim10_in = 10.0e-3, trim10_load = 0.0, trim10_v, trim10_vload, trim10_i;
  logic [1:0] trim10_trim = 2'b10;
  logic trim10_pg;
  outlim_rail #(.V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .I_CEILING(30.0e-3), .V_TRIM_STEP(0.041),
                .V_START(2.5), .T_STEP(10.0e-9))
    trim10 (.i_in(trim10_in), .i_load(trim10_load), .trim(trim10_trim), .v_rail(trim10_v), .v_load(trim10_vload),
            .i_limit(trim10_i), .pgood(trim10_pg));

  real trim11_in = 10.0e-3, trim11_load = 0.0, trim11_v, trim11_vload, trim11_i;
  logic [1:0] trim11_trim = 2'b11;
  logic trim11_pg;
  outlim_rail #(.V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .I_CEILING(30.0e-3), .V_TRIM_STEP(0.041),
                .V_START(2.5), .T_STEP(10.0e-9))
    trim11 (.i_in(trim11_in), .i_load(trim11_load), .trim(trim11_trim), .v_rail(trim11_v), .v_load(trim11_vload),
            .i_limit(trim11_i), .pgood(trim11_pg));

  real trim00_in = 10.0e-3, trim00_load = 0.0, trim00_v, trim00_vload, trim00_i;
  logic [1:0] trim00_trim = 2'b00;
  logic trim00_pg;
  outlim_rail #(.V_10UA(3.0716), .V_1MA(3.1551), .I_IDLE(0.16e-6), .I_CEILING(30.0e-3), .V_TRIM_STEP(0.041),
                .V_START(2.5), .T_STEP(10.0e-9))
    trim00 (.i_in(trim00_in), .i_load(trim00_load), .trim(trim00_trim), .v_rail(trim00_v), .v_load(trim00_vload),
            .i_limit(trim00_i), .pgood(trim00_pg));

  // Stability

  // Surge the tt points bent towards 60 mA, with no lag so that the rail must never pass its final value
  //   v = V_1MA + V_SLOPE ln(A / (1/i - 1/I_CEILING)), A = 982.2/A, V_SLOPE = 17.925 mV
  //   10 mA: 3.1995 V, 20 mA: 3.2160 V, 40 mA: 3.2409 V
  real fine10_v, fine10_peak, fine20_v, fine20_peak, fine40_v, fine40_peak;
  real coarse10_v, coarse10_peak, coarse20_v, coarse20_peak, coarse40_v, coarse40_peak;
  surge_probe #(.I_SURGE(10.0e-3), .T_STEP(1.0e-9)) fine10 (.v_rail(fine10_v), .peak(fine10_peak));
  surge_probe #(.I_SURGE(20.0e-3), .T_STEP(1.0e-9)) fine20 (.v_rail(fine20_v), .peak(fine20_peak));
  surge_probe #(.I_SURGE(40.0e-3), .T_STEP(1.0e-9)) fine40 (.v_rail(fine40_v), .peak(fine40_peak));
  surge_probe #(.I_SURGE(10.0e-3), .T_STEP(20.0e-9)) coarse10 (.v_rail(coarse10_v), .peak(coarse10_peak));
  surge_probe #(.I_SURGE(20.0e-3), .T_STEP(20.0e-9)) coarse20 (.v_rail(coarse20_v), .peak(coarse20_peak));
  surge_probe #(.I_SURGE(40.0e-3), .T_STEP(20.0e-9)) coarse40 (.v_rail(coarse40_v), .peak(coarse40_peak));

  // The same with the tt lag of 8.25 ns, which rings but must settle on the same rail
  real lagged10_v, lagged10_peak, lagged40_v, lagged40_peak;
  surge_probe #(.I_SURGE(10.0e-3), .T_LAG(8.25e-9), .T_STEP(1.0e-9)) lagged10 (.v_rail(lagged10_v),
                                                                              .peak(lagged10_peak));
  surge_probe #(.I_SURGE(40.0e-3), .T_LAG(8.25e-9), .T_STEP(20.0e-9)) lagged40 (.v_rail(lagged40_v),
                                                                               .peak(lagged40_peak));

  // Force 40 mA into the 30 mA ceiling: past the knee the rail climbs at (40 - 30) mA / 1 nF = 10 V/us
  real forced_v, forced_peak, forced_coarse_v, forced_coarse_peak, forced_start, forced_coarse_start;
  surge_probe #(.I_SURGE(40.0e-3), .I_CEILING(30.0e-3), .T_LAG(8.25e-9), .T_STEP(1.0e-9))
    forced (.v_rail(forced_v), .peak(forced_peak));
  surge_probe #(.I_SURGE(40.0e-3), .I_CEILING(30.0e-3), .T_LAG(8.25e-9), .T_STEP(20.0e-9))
    forced_coarse (.v_rail(forced_coarse_v), .peak(forced_coarse_peak));

  // Power-good flag

  // Ramp 1 nF at +50 mV/us from 1.2 V to 1.45 V over 5 us, then at -50 mV/us to 0.95 V over 10 us
  // With T_PG_RISE 1 us and T_PG_FALL 2 us the flag rises at 1.31 + 0.05 = 1.360 V and falls at
  // 1.085 - 0.1 = 0.985 V.
  real ramp_in = 50.0e-6, ramp_load = 0.0, ramp_v, ramp_vload, ramp_i;
  logic [1:0] ramp_trim = 2'b10;
  logic ramp_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .V_PG_RISE(1.31), .V_PG_FALL(1.085),
                .T_PG_RISE(1.0e-6), .T_PG_FALL(2.0e-6), .V_START(1.2), .T_STEP(10.0e-9))
    ramp (.i_in(ramp_in), .i_load(ramp_load), .trim(ramp_trim), .v_rail(ramp_v), .v_load(ramp_vload),
          .i_limit(ramp_i), .pgood(ramp_pg));

  // Hold one rail at 1.2 V from the start, and bring another down to 1.2 V from 1.5 V with -60 uA over 5 us:
  // between the thresholds each flag keeps its state, low and high
  real stay_low_in = 0.0, stay_low_load = 0.0, stay_low_v, stay_low_vload, stay_low_i;
  logic [1:0] stay_low_trim = 2'b10;
  logic stay_low_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .V_START(1.2), .T_STEP(10.0e-9))
    stay_low (.i_in(stay_low_in), .i_load(stay_low_load), .trim(stay_low_trim), .v_rail(stay_low_v),
              .v_load(stay_low_vload), .i_limit(stay_low_i), .pgood(stay_low_pg));

  real stay_high_in = -60.0e-6, stay_high_load = 0.0, stay_high_v, stay_high_vload, stay_high_i;
  logic [1:0] stay_high_trim = 2'b10;
  logic stay_high_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .V_START(1.5), .T_STEP(10.0e-9))
    stay_high (.i_in(stay_high_in), .i_load(stay_high_load), .trim(stay_high_trim), .v_rail(stay_high_v),
               .v_load(stay_high_vload), .i_limit(stay_high_i), .pgood(stay_high_pg));

  // Pulse 1 nF from 1.25 V to 1.35 V with 100 uA for 1 us at 2 us, and back over the next 1 us: the rail is
  // above 1.31 V from 2.6 us to 3.4 us only, shorter than T_PG_RISE of 2 us, so the flag stays low. Charged
  // again at 5 us, it crosses at 5.6 us and the flag rises 2 us later, at 7.6 us.
  real pulse_in = 0.0, pulse_load = 0.0, pulse_v, pulse_vload, pulse_i;
  logic [1:0] pulse_trim = 2'b10;
  logic pulse_pg;
  outlim_rail #(.V_10UA(100.0), .V_1MA(101.0), .I_IDLE(0.0), .I_QUIESCENT(0.0), .T_PG_RISE(2.0e-6),
                .V_START(1.25), .T_STEP(10.0e-9))
    pulse (.i_in(pulse_in), .i_load(pulse_load), .trim(pulse_trim), .v_rail(pulse_v), .v_load(pulse_vload),
           .i_limit(pulse_i), .pgood(pulse_pg));

  // Unknown trim

  real unknown_in = 1.0e-3, unknown_load = 0.0, unknown_v, unknown_vload, unknown_i;
  logic [1:0] unknown_trim = 2'b10;
  logic unknown_pg;
  outlim_rail #(.V_START(2.0), .T_STEP(10.0e-9))
    unknown (.i_in(unknown_in), .i_load(unknown_load), .trim(unknown_trim), .v_rail(unknown_v),
             .v_load(unknown_vload), .i_limit(unknown_i), .pgood(unknown_pg));

  // Record the rail at each edge of the flag
  real ramp_rise_v, ramp_fall_v, pulse_rise_ns;
  int stay_low_edges = 0, stay_high_edges = 0;
  initial begin
    ramp_rise_v = $bitstoreal(64'h7ff8_0000_0000_0000);
    ramp_fall_v = ramp_rise_v;
    pulse_rise_ns = ramp_rise_v;
  end
  always @(posedge ramp_pg) ramp_rise_v = ramp_v;
  always @(negedge ramp_pg) ramp_fall_v = ramp_v;
  always @(posedge pulse_pg) if (pulse_rise_ns != pulse_rise_ns) pulse_rise_ns = $realtime;
  always @(posedge stay_low_pg) stay_low_edges++;
  always @(negedge stay_high_pg) stay_high_edges++;

  // Drive the flag cases half a nanosecond off the model steps, so that the two never race
  initial begin
    #2000.5 pulse_in = 100.0e-6;
    #1000 pulse_in = -100.0e-6;
    #1000 pulse_in = 0.0;
    #1000 pulse_in = 100.0e-6;
    #1000 pulse_in = 0.0;
  end

  initial begin
    #5000.5 ramp_in = -50.0e-6;
    stay_high_in = 0.0;
    #10000 ramp_in = 0.0;
  end

  // Check half a nanosecond off the model steps
  initial begin
    $display("tb_outlim_rail: running");
    #10.5;
    check("lag current after one time constant", lag_i, 0.6145e-3, 0.002e-3);
    #40;
    check("lag current after five time constants", lag_i, 0.9915e-3, 0.002e-3);
    #50;
    check("quiescent discharge after 100 ns", quiet_v, 0.9, 0.002);

    #900;
    check("quiescent fade after 1 us", quiet_v, 0.03855, 0.001);
    check("charge after 1 us", charge_v, 1.0, 0.002);
    check("limiter current far below the rail", charge_i, 0.0, 1.0e-12);
    check("load discharge after 1 us", load_v, 1.5, 0.002);
    check("VLOAD under 0.5 mA through 300 Ohm", load_vload, 1.35, 0.001);
    check("rail with the load offered and the flag low", off_v, 1.2, 0.001);
    check("VLOAD with the flag low", off_vload, 0.0, 1.0e-9);
    check_flag("flag with the load drawn", load_pg, 1'b1);
    check_flag("flag with the load offered", off_pg, 1'b0);
    check("limiter current with no lag", prompt_i, 1.0e-3, 0.001e-3);
    check("limiter current at V_10UA", low_i, 10.0e-6, 0.02e-6);
    check("limiter current at V_1MA", high_i, 1.0e-3, 0.002e-3);
    check("idle current at 2.5 V", idle_i, 0.16e-6, 0.002e-6);
    check("idle current at 1.25 V", half_i, 0.08e-6, 0.002e-6);
    check("limiter current at a forced 3.8 V", ceiling_i, 30.00024e-3, 0.1e-3);
    check("clamped rail at 10 mA", clamp_v, 3.15, 0.001);
    check("limiter current at 10 mA", clamp_i, 10.0e-3, 0.05e-3);
    check("bent curve at 2 mA", bent_v, 3.1203, 0.001);
    check("clamped rail at 10 mA, code 2'b10", trim10_v, 3.2030, 0.001);
    check("knee step from code 2'b10 to 2'b11", trim11_v - trim10_v, -0.041, 0.0005);
    check("knee step from code 2'b10 to 2'b00", trim00_v - trim10_v, 0.082, 0.0005);
    charge_in = 0.0;
    load_load = 0.0;

    // Poison the trim and bring it back: the outputs stay NaN and X
    unknown_trim = 2'b1x;
    #100;
    check_nan("rail with an unknown trim", unknown_v);
    check_nan("VLOAD with an unknown trim", unknown_vload);
    check_nan("limiter current with an unknown trim", unknown_i);
    check_flag("flag with an unknown trim", unknown_pg, 1'bx);
    unknown_trim = 2'b10;
    #100;
    check_nan("rail after the trim is known again", unknown_v);
    check_flag("flag after the trim is known again", unknown_pg, 1'bx);

    #800;
    forced_start = forced_v;
    forced_coarse_start = forced_coarse_v;
    #100;
    check("forced rail's climb at 1 ns steps", forced_v - forced_start, 1.0, 0.005);
    check("forced rail's climb at 20 ns steps", forced_coarse_v - forced_coarse_start, 1.0, 0.005);

    #900;
    check("rail at the top of the short pulse", pulse_v, 1.35, 0.001);

    #2000;
    check("settled rail at 10 mA, 1 ns steps", fine10_v, 3.1995, 0.0005);
    check("settled rail at 20 mA, 1 ns steps", fine20_v, 3.2160, 0.0005);
    check("settled rail at 40 mA, 1 ns steps", fine40_v, 3.2409, 0.0005);
    check("settled rail at 10 mA, 20 ns steps", coarse10_v, 3.1995, 0.0005);
    check("settled rail at 20 mA, 20 ns steps", coarse20_v, 3.2160, 0.0005);
    check("settled rail at 40 mA, 20 ns steps", coarse40_v, 3.2409, 0.0005);
    check("overshoot at 10 mA, 1 ns steps", fine10_peak - fine10_v, 0.0, 0.001);
    check("overshoot at 20 mA, 1 ns steps", fine20_peak - fine20_v, 0.0, 0.001);
    check("overshoot at 40 mA, 1 ns steps", fine40_peak - fine40_v, 0.0, 0.001);
    check("overshoot at 10 mA, 20 ns steps", coarse10_peak - coarse10_v, 0.0, 0.001);
    check("overshoot at 20 mA, 20 ns steps", coarse20_peak - coarse20_v, 0.0, 0.001);
    check("overshoot at 40 mA, 20 ns steps", coarse40_peak - coarse40_v, 0.0, 0.001);
    check("settled rail at 10 mA with the lag, 1 ns steps", lagged10_v, 3.1995, 0.0005);
    check("settled rail at 40 mA with the lag, 20 ns steps", lagged40_v, 3.2409, 0.0005);
    check("rail after the short pulse", pulse_v, 1.25, 0.001);
    check_flag("flag after the short pulse", pulse_pg, 1'b0);

    check("rail brought down between the thresholds", stay_high_v, 1.2, 0.001);
    #2400;
    check_flag("flag 1.8 us after the crossing", pulse_pg, 1'b0);
    #400;
    check_flag("flag 2.2 us after the crossing", pulse_pg, 1'b1);
    check("rise of the flag after the long pulse (ns)", pulse_rise_ns, 7600.0, 30.0);

    #7700;
    check("rail at the end of the ramp", ramp_v, 0.95, 0.001);
    check("rail when the flag rises", ramp_rise_v, 1.360, 0.001);
    check("rail when the flag falls", ramp_fall_v, 0.985, 0.001);
    check_flag("flag of the rail held low between the thresholds", stay_low_pg, 1'b0);
    check_flag("flag of the rail held high between the thresholds", stay_high_pg, 1'b1);
    check("edges of the flag held low", stay_low_edges, 0.0, 0.0);
    check("edges of the flag held high", stay_high_edges, 0.0, 0.0);
    check("quiescent decay below 0.1 V", quiet_v, 0.0, 1.0e-6);
    if (!(quiet_v >= 0.0)) begin
      failures++;
      $display("FAIL quiescent draw pulled the rail below 0 V: %g", quiet_v);
    end

    $display("tb_outlim_rail: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "tb_outlim_rail: FAIL");
    $display("tb_outlim_rail: PASS");
    $finish;
  end

endmodule
