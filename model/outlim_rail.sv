// OUTLIM storage rail, real-number model

`timescale 1ns / 1ps

module outlim_rail #(
  parameter real C_STORE     = 1.0e-9,   // storage capacitor (F)
  parameter real V_10UA      = 3.07,     // rail at 10 uA of limiter current (V)
  parameter real V_1MA       = 3.15,     // rail at 1 mA of limiter current (V)
  parameter real I_MAX       = 1.0e9,    // current that the shunt's gate drive bends towards (A), 1e9 for none
  parameter real T_LAG       = 7.0e-9,   // limiter lag (s), 0 for none
  parameter real I_QUIESCENT = 0.4e-6,   // detector and power-good draw (A)
  parameter real V_START     = 0.0,      // rail at time zero (V)
  parameter real T_STEP      = 10.0e-12  // integration step (s)
) (
  input  real i_in,     // current into the rail from the rectifier or a surge (A)
  input  real i_load,   // current drawn through the power-good switch (A)
  output real v_rail,   // storage rail (V)
  output real i_limit   // limiter current (A)
);

  // Static curve: exponential through the two simulated points, bent over towards I_MAX
  //   1 / i_static(v) = A * exp(-(v - V_1MA) / V_SLOPE) + 1 / I_MAX
  localparam real A       = 1.0 / 1.0e-3 - 1.0 / I_MAX;
  localparam real V_SLOPE = (V_1MA - V_10UA) / $ln((1.0 / 10.0e-6 - 1.0 / I_MAX) / A);
  localparam real LAG     = (T_LAG > 0.0) ? 1.0 - $exp(-T_STEP / T_LAG) : 1.0;

  function automatic real i_static(input real v);
    i_static = 1.0 / (A * $exp(-(v - V_1MA) / V_SLOPE) + 1.0 / I_MAX);
  endfunction

  real i_quiescent;

  initial begin
    v_rail  = V_START;
    i_limit = 0.0;
  end

  // Step the rail
  //   di_limit/dt = (i_static(v_rail) - i_limit) / T_LAG
  //   C_STORE dv_rail/dt = i_in - i_limit - i_load - i_quiescent
  // The lag is stepped exactly, so it never overshoots its target within a step.
  always #(T_STEP * 1.0e9) begin
    i_quiescent = (v_rail > 0.0) ? I_QUIESCENT : 0.0;
    i_limit = i_limit + (i_static(v_rail) - i_limit) * LAG;
    v_rail  = v_rail + (i_in - i_limit - i_load - i_quiescent) * T_STEP / C_STORE;
  end

endmodule
