# Real-number model

The model is a discrete-time SystemVerilog description of Aitenna from the source EMF to the two
buffered outputs, with real variables at a fixed time step. It runs in Verilator and in Icarus
Verilog from the same sources, and every parameter reaches it at run time, so one build serves every
corner and mismatch sample. `make model` builds both (build/model/verilator/aitenna_model and
build/model/aitenna_model.vvp).

## Blocks

| module | file | equation |
|---|---|---|
| aitenna_noise | model/aitenna_noise.sv | e[n] Gaussian, variance S fs / 2, from its own xorshift64* generator and Box-Muller |
| aitenna_input | model/aitenna_input.sv | pin = g_div (1 + s/wz) / (1 + s/wp) emf, rfin = g_pad S2(pin) |
| aitenna_path | model/aitenna_path.sv | y = a1 x + a2 x^2 + a3 x^3 with x = pin, then out = S2(y) |
| aitenna_model | model/aitenna_model.sv | emf = tones + e, then the input network, the CG path to outp and the CS path to outn |
| aitenna_first_order, aitenna_second_order | model/*.sv | the sections, S2 = 1 / (1 + s/(Q w0) + s^2/w0^2) |
| aitenna_model_bench | model/aitenna_model_bench.sv | reads the parameter file, drives two tones, writes every step |

The polynomials are referred to the pin, not to rfin. The CG transistor's nonlinear current flows
back through the source into rfin, where the CS path amplifies it with the opposite sign, so a model
with a linear input network and polynomials in v(rfin) would lose the cancellation and read IIP2
about 20 dB high. The path imbalance is the ratio of the two fitted path gains.

Each section is discretised by the bilinear transform, prewarped at its pole, so its DC gain is
exactly 1. Impulse invariance alone would give a 3.2 GHz pole 0.87 dB of excess gain at 10 ps.
Halving the step from 10 to 5 ps moves the 500 MHz differential gain by -8.3e-4 dB, with a CG
pair at 1.8 GHz (Q 0.75) and a CS pair at 3.2 GHz (Q 0.5), the same in both simulators
(tests/test_model_sim.py, run by `make test`).

The noise generator is the model's own, because Verilator's and Icarus' $random give different
sequences. The same seed gives byte-identical output files in both simulators (tests/test_model_sim.py).
Verilator rewrites a product with a constant as C * (a * b), so every such product in the sources is
written in that order to keep the rounding of the two simulators equal.

## Parameters

The runner measure/model_sim.py writes one `name value` line per parameter, in this order, and the
bench refuses a wrong name, an unparsed value, a missing or extra line, and out-of-range values.

| name | unit | meaning |
|---|---|---|
| dt_s, steps, seed | s, -, - | time step, run length, noise seed (at least 1) |
| tone1_hz, tone1_v, tone2_hz, tone2_v | Hz, V | two source tones, EMF amplitudes |
| noise_v2_hz | V^2/Hz | input-referred noise density in series with the EMF, white to fs / 2 |
| div_gain, div_fz_hz, div_fp_hz | -, Hz, Hz | source divider to the pin |
| pad_gain, pad_f0_hz, pad_q | -, Hz, - | bond wire and pad from the pin to rfin |
| cg_a1, cg_a2, cg_a3, cg_f0_hz, cg_q | -, 1/V, 1/V^2, Hz, - | CG path from the pin to outp |
| cs_a1, cs_a2, cs_a3, cs_f0_hz, cs_q | -, 1/V, 1/V^2, Hz, - | CS path from the pin to outn |

The output file holds `step emf pin rfin outp outn`, one line a step. Each block adds one step of
latency, equal in both paths.

## Fit

The parameters come from block runs of the core at the run's corner and sample, made through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the extracted layout that the whole-circuit rows
simulate (the core's schematic reads 0.46 to 0.70 dB more gain). The block deck
(benches/model_core.spice) drives the fixture's pin from the 50 ohm source, biases the core from the
aitenna_bias schematic, and loads both outputs with their mixer inputs. It leaves out the estimated
route loads of the top level, so no parameter comes from the whole-circuit netlist that the model is
compared with.

| parameter | from | how |
|---|---|---|
| divider | AC run, pin over EMF | gain, zero and pole, least squares from 140 MHz to 1.05 GHz |
| pad | AC run, rfin over pin | gain and a pole pair |
| a1, f0, Q of each path | AC run, each output over the pin | signed gain and a pole pair; two real poles missed by 0.4 dB at 500 MHz in a trial fit at tt (not kept), because the bond wire and pad make a pair of Q 0.7 to 0.9 |
| a2, a3 of each path | two-tone transients at 450 and 550 MHz, 25 and 50 mV EMF a tone | the 100 MHz product over a2 P2 conj(P1) S2, the 350 and 650 MHz products over (3/4) a3 P1^2 conj(P2) S2, each level's value taken to zero amplitude by its square-law error |
| noise_v2_hz | .noise run, inoise at 500 MHz | squared, white |

The transients run 13 ns at a 20 ps step and are read over their last 10 ns. That window is whole
periods of the even products only, so every product to third order and the fourth-order ones near
the band are fitted together with a DC term and a ramp (measure/model_fit.py). Fitted this way, a2
and a3 agree with a fit over a whole 20 ns period within 0.4 % (one trial run at tt, made by hand
outside signoff and not kept). A coefficient
keeps its in-phase part, the projection that a polynomial without memory can hold, and its angle
off the real axis is printed beside it. The quadrature parts are judged where the model's IIP2 rests
on them, in the differential a2 (CG a2 less CS a2, printed as diff_a2_per_v). A fit whose
differential a2 lies more than 45 degrees off the real axis fails, at either level. One path's angle
alone decides nothing, because a path a2 near zero can lie at any angle: at ss_hot_lowres the CG a2
of some mismatch samples is a few tenths of 1/V at up to 58 degrees, while their differential a2 of
about 9.5 /V lies within 1.4 degrees of the axis.

The AC and transient runs of one sample stay in one ngspice run (alterparam, reset), because separate
decks draw the sample's mismatch onto other devices. KLU makes the transients about ten times
faster but refuses .noise, and the solver cannot be changed within a run, so the model bench puts the
.noise run in a second deck. That bench runs only at the nominal corners, where no mismatch is drawn,
and refuses a header that sets MC_MM_SWITCH=1.

## Benches

`model` (benches/model.py) runs at every corner. It fits the model, runs a 1 mV 500 MHz tone through it
in Verilator and in Icarus, reads the gain from the pin with numpy, runs the whole circuit's AC at
500 MHz itself (benches/model_whole.spice), and prints verilator_error_db and icarus_error_db as
magnitudes. It also prints the fitted gains, pole pairs, a2, a3 and their angles, the noise density,
the model's balance at 500 MHz, its IIP2, and its NF at 500 MHz from a 2^19-step noise run, referred
back bin by bin through the fitted gain from 300 to 700 MHz, beside the transistors' .noise figure.

`model_iip2` (benches/model_iip2.py) runs at each of the 30 mismatch samples at ss_hot and
ss_hot_lowres. It fits a1, the poles and a2 of both paths from one AC run and one two-tone level
(25 mV) of that sample, runs 450 and 550 MHz tones and then the FM pair at 96 and 104 MHz, each at
10 and 31.6 mV EMF, through the Verilator model, and prints iip2_dbm from the 100 MHz product and
iip2_fm_dbm from the 200 MHz sum product, failing when a product does not grow 1.9 to 2.1 dB per dB.

`make iip2-check` runs the transistor two-tone IIP2 of the whole circuit at tt at both tone pairs
(benches/iip2.sp and benches/iip2_fm.sp, 6.25 and 12.5 mV EMF, a whole period of each pair's grid
read after settling) and the model_iip2 bench at the nominal tt sample. The same transistor benches
run at every corner in signoff/aitenna.toml (rows iip2 and iip2_fm).

| tt, extracted core and bias, one run of `make iip2-check` | 450/550 MHz (dBm) | FM pair (dBm) |
|---|---|---|
| transistors | +24.50 | +25.44 |
| model, model_iip2 at the nominal sample | +25.01 | +24.51 |

The model bench prints a higher figure at tt (model_iip2_dbm, +27.2 dBm in the CI run), because it takes each a2
to zero amplitude from the 25 and 50 mV levels, and with the squarer the differential a2 is a small
difference of two paths' a2 of 6 to 7 /V, which that extrapolation moves by a few tenths of 1/V.

The model has no memory, so it gives the same second-order coefficient to every tone pair, and
differs between them only through its linear poles and input network. It therefore cannot follow a
difference that the circuit makes between the 100 MHz difference product and the 200 MHz sum
product. On transistors (rows iip2 and iip2_fm in the clean-clone CI run) that difference is 0.96 dB
at tt and at most 1.3 dB over the corners (ss_cold, +19.88 against +21.13 dBm). The model also keeps only the in-phase part of each a2. With
the squarer the residual differential a2 keeps a quadrature part of about 0.58 /V, from the delay
of the outputs that drive the squarer, so at some ss_hot samples the residual is mostly quadrature
and the fit refuses them (doc/failures.md).
