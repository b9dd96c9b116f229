// Second-order low-pass section

module aitenna_second_order (
  input  logic clk,
  input  real  dt_s,
  input  real  f0_hz,
  input  real  q,
  input  real  x,
  output real  y
);

  localparam real PI = 3.14159265358979323846;

  // H(s) = 1 / (1 + s/(Q w0) + s^2/w0^2), s = K (1 - z^-1) / (1 + z^-1), K = w0 / tan(w0 T / 2)
  // u = K/w0 = 1 / tan(pi f0 T)
  // b = [1, 2, 1], a = [1 + u/Q + u^2, 2 - 2u^2, 1 - u/Q + u^2], both summing to 4 for a DC gain of exactly 1
  real u, a0, b0, b1, b2, a1, a2;
  real x1, x2, y2;

  // Write a product with a constant as C * (a * b), the order Verilator rewrites it to, to round as Icarus does
  assign u  = 1.0 / $tan(PI * (f0_hz * dt_s));
  assign a0 = 1.0 + u / q + u * u;
  assign b0 = 1.0 / a0;
  assign b1 = 2.0 / a0;
  assign b2 = 1.0 / a0;
  assign a1 = (2.0 - 2.0 * (u * u)) / a0;
  assign a2 = (1.0 - u / q + u * u) / a0;

  // y[n] = b0 x[n] + b1 x[n-1] + b2 x[n-2] - a1 y[n-1] - a2 y[n-2]
  always @(posedge clk) begin
    x1 <= x;
    x2 <= x1;
    y2 <= y;
    y  <= b0 * x + b1 * x1 + b2 * x2 - a1 * y - a2 * y2;
  end

endmodule
