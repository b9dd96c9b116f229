// Aitenna model testbench

`timescale 1ns/1ps

module aitenna_model_bench;

  localparam real PI = 3.14159265358979323846;

  real    dt_s, tone1_hz, tone1_v, tone2_hz, tone2_v, noise_v2_hz;
  real    div_gain, div_fz_hz, div_fp_hz, pad_gain, pad_f0_hz, pad_q;
  real    cg_a1, cg_a2, cg_a3, cg_f0_hz, cg_q;
  real    cs_a1, cs_a2, cs_a3, cs_f0_hz, cs_q;
  longint steps, seed;

  string  params_path, out_path, line;
  integer params_file, out_file, line_number;

  // read the next line and check that it names the parameter expected
  task automatic next_line(input string name);
    string found;
    line_number = line_number + 1;
    if ($fgets(line, params_file) == 0)
      $fatal(1, "%s:%0d: missing parameter %s", params_path, line_number, name);
    if ($sscanf(line, "%s", found) != 1 || found != name)
      $fatal(1, "%s:%0d: expected parameter %s, found: %s", params_path, line_number, name, line);
  endtask

  // read "name value" with a real value
  task automatic read_real(input string name, output real value);
    string found, rest;
    next_line(name);
    if ($sscanf(line, "%s %f", found, value) != 2)
      $fatal(1, "%s:%0d: no number for %s: %s", params_path, line_number, name, line);

    // Refuse anything after the number, because %f stops quietly at the first character it cannot take
    if ($sscanf(line, "%s %f %s", found, value, rest) == 3)
      $fatal(1, "%s:%0d: cannot read the value of %s: %s", params_path, line_number, name, line);

    // refuse an infinity such as 1e999
    if (value - value != 0.0)
      $fatal(1, "%s:%0d: %s is not finite", params_path, line_number, name);
  endtask

  // read "name value" with a whole value
  task automatic read_whole(input string name, output longint value);
    string found, rest;
    next_line(name);
    if ($sscanf(line, "%s %d", found, value) != 2)
      $fatal(1, "%s:%0d: no whole number for %s: %s", params_path, line_number, name, line);
    if ($sscanf(line, "%s %d %s", found, value, rest) == 3)
      $fatal(1, "%s:%0d: %s must be a whole number: %s", params_path, line_number, name, line);
  endtask

  // check a frequency against the Nyquist limit
  task automatic check_frequency(input string name, input real value);
    if (!(value > 0.0 && value < 0.5 / dt_s))
      $fatal(1, "%s: %s = %g Hz is outside (0, fs/2) with fs = %g Hz", params_path, name, value, 1.0 / dt_s);
  endtask

  // check a quality factor
  task automatic check_q(input string name, input real value);
    if (!(value > 0.0))
      $fatal(1, "%s: %s = %g must be positive", params_path, name, value);
  endtask

  // load the parameters
  initial begin
    string found;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no parameter file, give +params=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no output file, give +out=FILE");
    params_file = $fopen(params_path, "r");
    if (params_file == 0)
      $fatal(1, "cannot open the parameter file %s", params_path);
    line_number = 0;

    read_real("dt_s", dt_s);
    read_whole("steps", steps);
    read_whole("seed", seed);
    read_real("tone1_hz", tone1_hz);
    read_real("tone1_v", tone1_v);
    read_real("tone2_hz", tone2_hz);
    read_real("tone2_v", tone2_v);
    read_real("noise_v2_hz", noise_v2_hz);
    read_real("div_gain", div_gain);
    read_real("div_fz_hz", div_fz_hz);
    read_real("div_fp_hz", div_fp_hz);
    read_real("pad_gain", pad_gain);
    read_real("pad_f0_hz", pad_f0_hz);
    read_real("pad_q", pad_q);
    read_real("cg_a1", cg_a1);
    read_real("cg_a2", cg_a2);
    read_real("cg_a3", cg_a3);
    read_real("cg_f0_hz", cg_f0_hz);
    read_real("cg_q", cg_q);
    read_real("cs_a1", cs_a1);
    read_real("cs_a2", cs_a2);
    read_real("cs_a3", cs_a3);
    read_real("cs_f0_hz", cs_f0_hz);
    read_real("cs_q", cs_q);

    // allow only blank lines after the last parameter
    while ($fgets(line, params_file) != 0) begin
      line_number = line_number + 1;
      if ($sscanf(line, "%s", found) == 1)
        $fatal(1, "%s:%0d: extra line after cs_q: %s", params_path, line_number, line);
    end
    $fclose(params_file);

    // check the ranges
    if (!(dt_s > 0.0))
      $fatal(1, "%s: dt_s = %g must be positive", params_path, dt_s);
    if (steps < 1)
      $fatal(1, "%s: steps = %0d must be at least 1", params_path, steps);
    if (seed < 1)
      $fatal(1, "%s: seed = %0d must be at least 1", params_path, seed);
    if (noise_v2_hz < 0.0)
      $fatal(1, "%s: noise_v2_hz = %g must not be negative", params_path, noise_v2_hz);
    check_frequency("tone1_hz", tone1_hz);
    check_frequency("tone2_hz", tone2_hz);
    check_frequency("div_fz_hz", div_fz_hz);
    check_frequency("div_fp_hz", div_fp_hz);
    check_frequency("pad_f0_hz", pad_f0_hz);
    check_frequency("cg_f0_hz", cg_f0_hz);
    check_frequency("cs_f0_hz", cs_f0_hz);
    check_q("pad_q", pad_q);
    check_q("cg_q", cg_q);
    check_q("cs_q", cs_q);

    // open the output
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write the output file %s", out_path);
    $fwrite(out_file, "step emf pin rfin outp outn\n");
  end

  // sample clock, with the first edge loading the noise seed
  logic   clk = 1'b0;
  logic   load = 1'b1;
  longint step = 0;

  always #1 clk = ~clk;

  always @(posedge clk)
    if (load)
      load <= 1'b0;
    else
      step <= step + 1;

  // tones at t = n T, with the constant outside the product to round as in Verilator
  real time_s, tone;
  assign time_s = real'(step) * dt_s;
  assign tone = tone1_v * $sin(2.0 * PI * (tone1_hz * time_s)) + tone2_v * $sin(2.0 * PI * (tone2_hz * time_s));

  real emf, pin, rfin, outp, outn;

  aitenna_model model (
    .clk(clk), .load(load), .seed(seed), .dt_s(dt_s), .tone(tone), .noise_v2_hz(noise_v2_hz),
    .div_gain(div_gain), .div_fz_hz(div_fz_hz), .div_fp_hz(div_fp_hz),
    .pad_gain(pad_gain), .pad_f0_hz(pad_f0_hz), .pad_q(pad_q),
    .cg_a1(cg_a1), .cg_a2(cg_a2), .cg_a3(cg_a3), .cg_f0_hz(cg_f0_hz), .cg_q(cg_q),
    .cs_a1(cs_a1), .cs_a2(cs_a2), .cs_a3(cs_a3), .cs_f0_hz(cs_f0_hz), .cs_q(cs_q),
    .emf(emf), .pin(pin), .rfin(rfin), .outp(outp), .outn(outn)
  );

  // write a line a step between the clock edges
  always @(negedge clk)
    if (!load) begin
      $fwrite(out_file, "%0d %.12e %.12e %.12e %.12e %.12e\n", step, emf, pin, rfin, outp, outn);
      if (step == steps - 1) begin
        $fclose(out_file);
        $finish;
      end
    end

endmodule
