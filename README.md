# Aitenna

Aitenna is a wideband balun-LNA on SKY130 1.8 V devices for the 0.15 to 1.0 GHz receiver of an
automotive radio. It takes a single-ended 50 ohm input and drives the differential input of a
following passive mixer. A common-gate (CG) stage matches the source. A cascoded common-source (CS)
stage, driven from the same input through a coupling capacitor, has the opposite gain, so the two
outputs form a balanced pair and the noise and distortion of the CG transistor cancel. Source
followers buffer both outputs, and a constant-gm generator with start-up biases everything under
control of the enable pin. The topology follows the CG-CS balun-LNA of "Wideband CMOS Receivers
exploiting Simultaneous Output Balancing and Noise/Distortion Canceling" (section IV).

```
                 vdd                              vdd
                  |                                |
           R_CG (6 load units)              R_CS (26 load units)
                  |                                |
      +--------- ncg ---> [buffer] ---> outp      ncs ---> [buffer] ---> outn
      |           |                                |
      |  vg_cg -- M_CG (8 units)       vb_casc -- M_CASC (17 units)
      |           |                                |
 rfin +-----------+---- C_C ---- gcs ----------- M_CS (34 units)
      |                           |                |
      |  vb_sink -- M_SINK        R_B -- vb_cs    vss
      |    (6 degenerated units)
      |
 en -> [aitenna_bias: constant-gm core, start-up, enable, replicas, filters]
            -> vg_cg vb_sink vb_cs vb_casc vb_buf

 outp, outn --> [aitenna_squarer: PMOS pair, gates AC-coupled] --> ncs (square term into outn only)
```

## Results

The core (CG, CS, both buffers and the output squarer) and the bias block are drawn as two cells,
aitenna_core and aitenna_biasgen, and the whole-circuit rows run on the top level with both cells
extracted with resistance and capacitance, joined by the estimated wire loads of the routes between
them. Every figure below is from `signoff run signoff/aitenna.toml` as `make check` runs it, read
from the clean-clone CI run of this tree. The source column says whether a figure comes from the extracted circuit,
from the schematic leaves with estimated wire loads, or from the real-number model (doc/model.md),
which is fitted at each corner and sample from block runs of the same extracted cells. Figures that
are not met stand in signoff/pending, which `make check` prints at its end.

| row | limit | worst | source | bench, corner | status |
|---|---|---|---|---|---|
| gain | at least 13 dB | 17.60 dB | extracted | ac, ss_hot_lowres | met |
| s11 | at most -10 dB | -11.84 dB | extracted | ac, ss_hot | met |
| nf | at most 4.8 dB | 4.57 dB | extracted | noise, ss_hot_lowres (4.47 dB at ss_hot, 3.52 dB at tt) | met |
| iip3 | at least -10 dBm | 1.46 dBm | schematic | iip3, ss_hot_lowres | met |
| imbalance | within 0.6 dB, mean and 3 sigma | -0.19 to +0.39 dB at ss_hot, -0.10 to +0.40 dB at ss_hot_lowres | schematic | imbalance, 30 samples at each | met |
| nf_vs_baseline | at least 1.0 dB | 2.23 dB | schematic | baseline, tt | met |
| power | at most 40 mW | 38.2 mW | extracted | power, tt | met |
| function_tt | at least 13 dB | 18.40 dB | extracted | function, tt | met |
| function | at least 13 dB | 17.63 dB | extracted | function, ss_hot_lowres | met |
| startup_enable | at most 5000 ns | 2491 ns | extracted | startup, ss_hot | met |
| startup_supply | at most 5000 ns | 2309 ns | extracted | startup, ss_hot | met |
| bias_loop | at most -3 dB | -7.59 dB | schematic | bias_loop, ss_cold | met |
| mixer_on | at least 0.4 V | 0.84 V | schematic | margins, ss_cold | met |
| margin_sink_cg, margin_buffer_sink, margin_cs, margin_casc, margin_replica_feed, margin_squarer | at least 0.05 V | 0.056 V (replica feed; squarer 0.106 V) | schematic | margins, ss_hot_lowres | met |
| iip2 | at least +16.8 dBm (project row) | +19.88 dBm (+24.50 dBm at tt) | extracted | iip2, ss_cold | met |
| iip2_fm | at least +18.1 dBm (project row) | +21.13 dBm (+25.46 dBm at tt) | extracted | iip2_fm, ss_cold | met |
| nf_fast_hot | at most 4.8 dB | 4.41 dB | extracted | noise, ff at 1.62 V and 125 C | met |
| s11_fast_hot | at most -10 dB | -12.35 dB | extracted | ac, ff at 1.62 V and 125 C | met |
| model_verilator | at most 0.5 dB | 0.039 dB | model against extracted | model, ss_hot | met |
| model_icarus | at most 0.5 dB | 0.039 dB | model against extracted | model, ss_hot | met |
| nf_500 (stretch) | at most 3.5 dB | 3.28 dB | extracted | noise, tt | met, printed only |
| iip2_model (stretch) | at least +20 dBm | not measured; +19.23 dBm at the worst of the 55 samples read | model | model_iip2, 30 samples at ss_hot and ss_hot_lowres | missed, printed only |

The noise figure is highest at 1 GHz, the top of the band. The CG and CS units run one current per
unit (182 and 185 uA at tt, read by the margins bench), so the two paths track over the corners, and
the balance is set by the load counts.

The CS stage's own second-order term, which the noise-cancelling balun does not cancel, is
cancelled by the output squarer (xschem/aitenna_squarer.sch): a PMOS pair whose gates are coupled
from outp and outn and whose drains both sit on ncs, so its square term enters outn alone with the
opposite sign. Its reference runs at the CS stage's current density, so it follows the CS stage over
the corners. It raised the transistors' two-tone IIP2 of the whole circuit at tt from +4.76 dBm (`make
iip2-check` on the tree before it, at 12.5 and 25 mV EMF) to +24.50 dBm at 450 and 550 MHz and to +25.46 dBm for two FM carriers at 96 and 104 MHz, whose sum
falls in DAB band III. Both are read at 6.25 and 12.5 mV EMF a tone with IM2 growing 2:1, at every
corner in CI (rows iip2 and iip2_fm, held 3 dB under the worst corner, ss_cold). The squarer costs
0.1 mW and no S11, and it moved the noise figure by less than 0.05 dB. doc/failures.md records the
three attempts (a partial cascode, more overdrive, and the squarer, which was kept) with their
figures, and doc/design_review.rst the review's findings R4.1 to R4.9.

The model agrees with the transistors' gain at 500 MHz within 0.017 to 0.039 dB at the five
corners, the same in Verilator and Icarus, and its noise figure at 500 MHz within 0.01 dB. Its
IIP2 at the nominal tt sample, +25.01 dBm at 450/550 MHz and +24.51 dBm at the FM pair, lies within
1 dB of the transistors, +24.50 and +25.44 dBm (one run of `make iip2-check` on this tree). The stretch row iip2_model
(+20 dBm at the worst of 60 mismatch samples) is missed. With the squarer, the mismatch spread of
the residual second-order term sets it (+19.23 dBm at the worst of the 55 samples read), and the
fit refuses 5 ss_hot samples whose residual is mostly quadrature, which a model without memory
cannot hold. It stands in signoff/pending. The second planted circuit fault opens one CS replica
unit in the bias block, in the leaf schematic and in the drawn order of the replica row, and the
imbalance row catches it.

`signoff run signoff/aitenna_core.toml` judges the drawn core and ends SIGNOFF PASS: no DRC
violation, LVS matching 138 devices and 10 ports, the planted layout fault caught by LVS, and its
one row, the core's gain at 500 MHz with the extracted bias feeding it, 17.44 dB at worst
(ss_hot_lowres; 18.21 dB at tt). `signoff run signoff/aitenna_biasgen.toml` judges the drawn bias
and ends SIGNOFF PASS: no DRC violation, LVS matching 74 devices and 8 ports against the leaf, and
its row bias_loop_drawn, the constant-gm loop gain with the loop cut by connection in the extracted
cell, -7.60 dB at worst (ss_hot_lowres) against -3 dB. The cells are 28,509 and 42,308 um², and the
squarer fits in the core's free area below C_C.

### Towards a release

`signoff run --release` was last run on the tree before the squarer, where all three
configurations ended SIGNOFF PASS. It was not run again on this tree. What stands between the
project and a release is outside those bars:

- The stretch row iip2_model is missed and, with 5 samples refused, printed as not measured. It
  gates nothing and stands in signoff/pending.
- The top level is a SPICE netlist with estimated wire loads between the two drawn cells, as the
  specification allows, so there is no single drawn macro with a LEF abstract and a pin table for
  an integrator yet.
- `make crossings` and `make iip2-check` run outside CI, and were each run once on this tree
  (doc/crossings.md and the datasheet). `make noise-budget` was last run in full on the tree
  before the squarer.

The datasheet (doc/datasheet.md) gives every corner, the schematic figures beside the extracted
ones, the noise budget and both layouts. doc/design_review.rst holds the review findings with the
row that covers each one.

## Use

`make` netlists the xschem cells into build/xschem, draws the core and the bias, runs the main
benches (ac, noise, power, function) once each at tt with `signoff sim` on the extracted cells
(benches/main.toml) and prints the table of the specification's rows at tt.

`make layout` draws both cells with Magic into build/layout: aitenna_core from
layout/aitenna_core.tcl, then aitenna_biasgen from layout/aitenna_bias.tcl.

`make model` builds the real-number model into build/model, as a Verilator binary and an Icarus
Verilog image from the same sources in model/.

`make check` builds everything from source (netlists, layout and model), runs the pytest tests of
the measurement code and the model, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending. It is the test command that CI runs (`bash .ci/run`).

A whole `bash .ci/run` took 1437 s on this 8-core machine, in a fresh clone with an empty HOME and
only the shared specification folder beside it, so the lock check ran (install, netlists, both
layouts, the model's two builds, 276 tests and the three signoff runs with their planted faults),
against the aim of 30 minutes. Of it, the spec check of signoff/aitenna.toml, which holds the model
benches and the two-tone IIP2 benches at every corner, took 1116 s and its faults check 195 s. An
earlier clean-clone run of the same design, before the documents were brought up to date, took
1287 s and printed the same figures.

`make noise-budget` prints the excess noise factor by block at 500 MHz and at 1 GHz, the top of the
band, at tt and ss_hot_lowres. It runs the schematic leaves, the same leaves with the estimated
finger gate resistance, and the extracted core and bias with their wiring by net, and heads each
table with its corner, form and frequency. It runs outside CI.

`make crossings` runs the shortest bench of each block at the crossing corners, once and outside
CI (doc/crossings.md).

`make plots` redraws the datasheet curves (doc/gain_s11_tt.png, doc/nf_tt.png and
doc/model_gain_tt.png) from runs at tt.

`make iip2-check` runs the transistors' two-tone IIP2 of the whole circuit at tt at both tone pairs
beside the model's, once and outside CI.

`signoff sim signoff/aitenna_biasgen.toml bias_drawn --corner CORNER` simulates the extracted bias
beside its leaf from the enable edge and prints the difference of each output (doc/bias.md). It
holds no row, so `signoff run` leaves it out, and it runs outside CI.

## Tools

You need ngspice, xschem, Magic, Netgen, KLayout, Verilator 5, Icarus Verilog and the SKY130 PDK
under $PDK_ROOT (sky130A), GNU make, Python 3 with the packages of requirements.txt (numpy, scipy, pytest and, for `make plots`,
matplotlib), and the project's sign-off tool `signoff`. Only SIGNOFF PASS, the last line of
`signoff run`, is signed off. SIGNOFF OPEN means that every failure is on the pending list, and is
not a sign-off.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics aitenna_bias, aitenna_cg, aitenna_cs, aitenna_buffer, aitenna_squarer, the drawn cells' schematics aitenna_core and aitenna_biasgen with the leaves' symbols, and the xschemrc |
| layout/ | the Magic Tcl scripts that draw aitenna_core (aitenna_core.tcl) and aitenna_biasgen (aitenna_bias.tcl) |
| spice/ | the top level aitenna, the two drawn cells joined with the estimated wire loads of the routes between them |
| benches/ | one ngspice deck a bench, the bias loop's command bench (bias_loop.py, leaf or drawn cell), the model's command benches, the source and mixer-input fixtures, the leaf composition, the core and whole-circuit netlists of the model's runs, and the configurations run outside CI (crossings, noise budget, IIP2 check) |
| model/ | the real-number SystemVerilog model, one module a block, and its bench |
| measure/ | Python measurements run after the decks (noise figure, noise budget, IIP3, IIP2, settling, tone gain), the model's fit and its runner |
| signoff/ | the configurations (aitenna for the specification's rows, aitenna_core and aitenna_biasgen for the drawn cells), the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, model, design review, layout, bias, crossing corners, design failures |
