// First-order section

module aitenna_first_order (
  input  logic clk,
  input  real  dt_s,
  input  real  zero_hz,
  input  real  pole_hz,
  input  real  x,
  output real  y
);

  localparam real PI = 3.14159265358979323846;

  // H(s) = (1 + s/wz) / (1 + s/wp), s = K (1 - z^-1) / (1 + z^-1), K = wp / tan(wp T / 2)
  // c_p = K/wp = 1 / tan(pi fp T), c_z = K/wz = c_p fp / fz
  // b = [1 + c_z, 1 - c_z], a = [1 + c_p, 1 - c_p], both summing to 2 for a DC gain of exactly 1
  real c_p, c_z, b0, b1, a1;
  real x1;

  // Write a product with a constant as C * (a * b), the order Verilator rewrites it to, to round as Icarus does
  assign c_p = 1.0 / $tan(PI * (pole_hz * dt_s));
  assign c_z = c_p * pole_hz / zero_hz;
  assign b0  = (1.0 + c_z) / (1.0 + c_p);
  assign b1  = (1.0 - c_z) / (1.0 + c_p);
  assign a1  = (1.0 - c_p) / (1.0 + c_p);

  // y[n] = b0 x[n] + b1 x[n-1] - a1 y[n-1]
  always @(posedge clk) begin
    x1 <= x;
    y  <= b0 * x + b1 * x1 - a1 * y;
  end

endmodule
