// Amplifier path

module aitenna_path (
  input  logic clk,
  input  real  dt_s,
  input  real  a1,
  input  real  a2,
  input  real  a3,
  input  real  f0_hz,
  input  real  q,
  input  real  x,
  output real  y
);

  real polynomial;

  // a1 x + a2 x^2 + a3 x^3, with x the pin voltage
  assign polynomial = a1 * x + a2 * x * x + a3 * x * x * x;

  // y = S2(polynomial)
  aitenna_second_order section (
    .clk(clk), .dt_s(dt_s), .f0_hz(f0_hz), .q(q), .x(polynomial), .y(y)
  );

endmodule
