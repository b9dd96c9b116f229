// Aitenna balun LNA model

module aitenna_model (
  input  logic        clk,
  input  logic        load,
  input  logic [63:0] seed,
  input  real         dt_s,
  input  real         tone,
  input  real         noise_v2_hz,
  input  real         div_gain,
  input  real         div_fz_hz,
  input  real         div_fp_hz,
  input  real         pad_gain,
  input  real         pad_f0_hz,
  input  real         pad_q,
  input  real         cg_a1,
  input  real         cg_a2,
  input  real         cg_a3,
  input  real         cg_f0_hz,
  input  real         cg_q,
  input  real         cs_a1,
  input  real         cs_a2,
  input  real         cs_a3,
  input  real         cs_f0_hz,
  input  real         cs_q,
  output real         emf,
  output real         pin,
  output real         rfin,
  output real         outp,
  output real         outn
);

  real noise;

  // emf = tones + e
  aitenna_noise source_noise (
    .clk(clk), .load(load), .seed(seed), .dt_s(dt_s), .noise_v2_hz(noise_v2_hz), .e(noise)
  );
  assign emf = tone + noise;

  // source divider and pad
  aitenna_input network (
    .clk(clk), .dt_s(dt_s),
    .div_gain(div_gain), .div_fz_hz(div_fz_hz), .div_fp_hz(div_fp_hz),
    .pad_gain(pad_gain), .pad_f0_hz(pad_f0_hz), .pad_q(pad_q),
    .emf(emf), .pin(pin), .rfin(rfin)
  );

  // common-gate path to outp
  aitenna_path cg (
    .clk(clk), .dt_s(dt_s), .a1(cg_a1), .a2(cg_a2), .a3(cg_a3), .f0_hz(cg_f0_hz), .q(cg_q),
    .x(pin), .y(outp)
  );

  // common-source path to outn
  aitenna_path cs (
    .clk(clk), .dt_s(dt_s), .a1(cs_a1), .a2(cs_a2), .a3(cs_a3), .f0_hz(cs_f0_hz), .q(cs_q),
    .x(pin), .y(outn)
  );

endmodule
