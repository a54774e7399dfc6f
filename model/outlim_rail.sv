// OUTLIM storage rail, real-number model

`timescale 1ns / 1ps

module outlim_rail #(
  parameter real C_STORE     = 1.0e-9,   // storage capacitor (F)
  parameter real V_10UA      = 3.07,     // rail at 10 uA of limiter current, trim code 2'b10 (V)
  parameter real V_1MA       = 3.15,     // rail at 1 mA, code 2'b10 (V)
  parameter real I_IDLE      = 0.16e-6,  // limiter current at a 2.5 V rail, below the knee (A)
  parameter real I_CEILING   = 30.0e-3,  // current the curve bends towards: limiter current at a forced 3.8 V rail (A)
  parameter real V_TRIM_STEP = 0.041,    // knee fall for each step up of the trim code (V)
  parameter real T_LAG       = 7.0e-9,   // limiter lag (s), 0 for none
  parameter real I_QUIESCENT = 0.25e-6,  // draw of everything but the limiter (A)
  parameter real V_PG_RISE   = 1.31,     // static power-good rise threshold (V)
  parameter real V_PG_FALL   = 1.085,    // static power-good fall threshold (V)
  parameter real T_PG_RISE   = 4.0e-6,   // flag delay after the rail crosses V_PG_RISE (s)
  parameter real T_PG_FALL   = 4.0e-6,   // flag delay after the rail crosses V_PG_FALL (s)
  parameter real R_SWITCH    = 300.0,    // power-good switch on-resistance (Ohm)
  parameter real V_START     = 0.0,      // rail at time zero (V)
  parameter real T_STEP      = 1.0e-9    // integration step (s)
) (
  input  real        i_in,     // current into the rail from the rectifier or a surge (A)
  input  real        i_load,   // current the load draws from VLOAD (A), drawn only while pgood is high
  input  logic [1:0] trim,     // TRIM1, TRIM0
  output real        v_rail,   // VSTORE (V)
  output real        v_load,   // VLOAD (V): v_rail - i_load * R_SWITCH while pgood is high, else 0
  output real        i_limit,  // limiter current (A)
  output logic       pgood     // PGOOD
);

  // Static limiter curve
  //   i_static(v) = I_IDLE v / V_IDLE + 1 / (A exp(-(v - V_1MA + (trim - 2) V_TRIM_STEP) / V_SLOPE) + 1 / I_CEILING)
  // The idle term is a conductance through the origin matched at 2.5 V, and zero below 0 V. A and V_SLOPE put
  // the whole curve, idle term included, through (V_10UA, 10 uA) and (V_1MA, 1 mA) at code 2'b10.
  localparam real V_IDLE  = 2.5;
  localparam real E_10UA  = 10.0e-6 - I_IDLE * V_10UA / V_IDLE;
  localparam real E_1MA   = 1.0e-3 - I_IDLE * V_1MA / V_IDLE;
  localparam real A       = 1.0 / E_1MA - 1.0 / I_CEILING;
  localparam real V_SLOPE = (V_1MA - V_10UA) / $ln((1.0 / E_10UA - 1.0 / I_CEILING) / A);

  // Quiescent draw
  //   i_quiescent(v) = I_QUIESCENT min(1, v / V_FADE) for v > 0, else 0
  // It fades out over the last 100 mV, so that it stays continuous and never pulls an idle rail below 0 V.
  localparam real V_FADE = 0.1;

  // Rail and limiter lag, stepped together by backward Euler with h = T_STEP
  //   C_STORE dv_rail/dt = i_in - i_limit - i_quiescent(v_rail) - (pgood ? i_load : 0)
  //   T_LAG di_limit/dt  = i_static(v_rail) - i_limit
  // The lag gives i_limit(n+1) = (1 - W) i_limit(n) + W i_static(v(n+1)) with W = h / (T_LAG + h), so each step
  // is one monotone equation in v(n+1), solved by Newton's method kept inside a bracket by bisection.
  localparam real G_STEP = C_STORE / T_STEP;
  localparam real W = (T_LAG > 0.0) ? T_STEP / (T_LAG + T_STEP) : 1.0;
  localparam real V_TOLERANCE = 1.0e-6;
  localparam int  MAX_ITERATIONS = 60;

  real not_a_number;
  real held;         // time the rail has stayed past the threshold that toggles the flag (s)
  logic unknown_trim;

  // Solver state of one step
  real v_max;        // rail the step would reach with no limiter and no quiescent draw
  real i_drawn;      // load drawn in this step
  real v_knee, v, step, low, high, residual, limit;
  real exponent, e, bent, i_static, g_static, i_quiet, g_quiet;
  int iteration;

  initial begin
    not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
    if (!(A > 0.0 && V_SLOPE > 0.0))
      $fatal(1, "outlim_rail: no limiter curve through %g V at 10 uA and %g V at 1 mA", V_10UA, V_1MA);

    // Start with the limiter off and the flag settled for V_START
    v_rail = V_START;
    i_limit = 0.0;
    pgood = (V_START >= V_PG_RISE);
    v_load = pgood ? V_START - i_load * R_SWITCH : 0.0;
    held = 0.0;
    unknown_trim = 1'b0;
  end

  // Step the model
  // Everything is inline in one block, because a task call costs Icarus more than the arithmetic of a step.
  always #(T_STEP * 1.0e9) begin

    // Poison every output from the first unknown trim bit on, so that a chip simulation shows it
    if ($isunknown(trim)) unknown_trim = 1'b1;
    if (unknown_trim) begin
      v_rail = not_a_number;
      v_load = not_a_number;
      i_limit = not_a_number;
      pgood = 1'bx;
    end else begin

      // Toggle the flag once the rail has stayed past its threshold for the delay
      // The flag is decided from the rail at the start of the step, so that the flag, the drawn load and v_load
      // change together. A crossing shorter than the delay restarts the count.
      if (pgood ? v_rail < V_PG_FALL : v_rail > V_PG_RISE) begin
        held = held + T_STEP;
        if (held >= (pgood ? T_PG_FALL : T_PG_RISE) - 0.5 * T_STEP) begin
          pgood = !pgood;
          held = 0.0;
        end
      end else begin
        held = 0.0;
      end
      i_drawn = pgood ? i_load : 0.0;

      // Solve the step by Newton's method from the old rail, bisecting whenever a step leaves the bracket
      // Every sink is non-negative and rising, so the root lies below v_max, and below any trial whose residual
      // is positive but above that trial less its residual over G_STEP.
      v_max = v_rail + (i_in - i_drawn) / G_STEP;
      v_knee = V_1MA - (real'(trim) - 2.0) * V_TRIM_STEP;
      v = (v_rail < v_max) ? v_rail : v_max;
      low = -1.0e300;
      high = v_max;
      for (iteration = 0; iteration < MAX_ITERATIONS; iteration++) begin
        if (iteration > 0) begin
          v = v + step;
          if (!(v > low && v < high)) v = 0.5 * (low + high);
        end

        // idle term, and the exponential unless it is far below 1e-300 A
        i_static = 0.0;
        g_static = 0.0;
        if (v > 0.0) begin
          i_static = I_IDLE * v / V_IDLE;
          g_static = I_IDLE / V_IDLE;
        end
        exponent = (v_knee - v) / V_SLOPE;
        if (exponent < 700.0) begin
          e = A * $exp(exponent);
          bent = 1.0 / (e + 1.0 / I_CEILING);
          i_static = i_static + bent;
          g_static = g_static + e / V_SLOPE * bent * bent;
        end

        // quiescent draw
        i_quiet = 0.0;
        g_quiet = 0.0;
        if (v >= V_FADE) begin
          i_quiet = I_QUIESCENT;
        end else if (v > 0.0) begin
          i_quiet = I_QUIESCENT * v / V_FADE;
          g_quiet = I_QUIESCENT / V_FADE;
        end

        // residual of the step equation and the Newton step
        limit = (1.0 - W) * i_limit + W * i_static;
        residual = G_STEP * (v - v_max) + limit + i_quiet;
        step = -residual / (G_STEP + W * g_static + g_quiet);
        if (residual > 0.0) begin
          high = v;
          if (v - residual / G_STEP > low) low = v - residual / G_STEP;
        end else begin
          low = v;
        end
        if (!(step > V_TOLERANCE || step < -V_TOLERANCE)) break;
      end

      // Take the last Newton step, with the limiter current at its end from the slope
      if (iteration == MAX_ITERATIONS && !(v + step >= low && v + step <= high)) step = 0.5 * (low + high) - v;
      v_rail = v + step;
      i_limit = limit + W * g_static * step;
      v_load = pgood ? v_rail - i_load * R_SWITCH : 0.0;
    end
  end

endmodule
