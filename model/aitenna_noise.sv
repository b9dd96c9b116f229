// Input-referred noise source

module aitenna_noise (
  input  logic        clk,
  input  logic        load,
  input  logic [63:0] seed,
  input  real         dt_s,
  input  real         noise_v2_hz,
  output real         e
);

  localparam real PI = 3.14159265358979323846;
  localparam logic [63:0] MULTIPLIER = 64'h2545F4914F6CDD1D;
  localparam real RESOLUTION = 2.0 ** -53;

  // xorshift64* state update
  function automatic logic [63:0] advance(input logic [63:0] state);
    logic [63:0] next;
    next = state ^ (state >> 12);
    next = next ^ (next << 25);
    next = next ^ (next >> 27);
    return next;
  endfunction

  // u = ((state * M >> 11) + 1) 2^-53, in (0, 1]
  function automatic real uniform(input logic [63:0] state);
    logic [63:0] word;
    word = state * MULTIPLIER;
    return real'((word >> 11) + 64'd1) * RESOLUTION;
  endfunction

  logic [63:0] state, first, second;
  real sigma;

  // sigma^2 = noise_v2_hz fs / 2, white to fs / 2
  assign sigma = $sqrt(noise_v2_hz / dt_s / 2.0);

  // draw two uniforms a step, from the seed on the load edge
  assign first  = advance(load ? seed : state);
  assign second = advance(first);

  // e = sigma sqrt(-2 ln u1) cos(2 pi u2)
  always @(posedge clk) begin
    state <= second;
    e     <= sigma * $sqrt(-2.0 * $ln(uniform(first))) * $cos(2.0 * PI * uniform(second));
  end

endmodule
