// Input network

module aitenna_input (
  input  logic clk,
  input  real  dt_s,
  input  real  div_gain,
  input  real  div_fz_hz,
  input  real  div_fp_hz,
  input  real  pad_gain,
  input  real  pad_f0_hz,
  input  real  pad_q,
  input  real  emf,
  output real  pin,
  output real  rfin
);

  real divided, padded;

  // pin = div_gain S1(emf)
  aitenna_first_order divider (
    .clk(clk), .dt_s(dt_s), .zero_hz(div_fz_hz), .pole_hz(div_fp_hz), .x(emf), .y(divided)
  );
  assign pin = div_gain * divided;

  // rfin = pad_gain S2(pin)
  aitenna_second_order pad (
    .clk(clk), .dt_s(dt_s), .f0_hz(pad_f0_hz), .q(pad_q), .x(pin), .y(padded)
  );
  assign rfin = pad_gain * padded;

endmodule
