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
```

## Results

The core (CG, CS and both buffers) and the bias block are drawn as two cells, aitenna_core and
aitenna_biasgen, and the whole-circuit rows run on the top level with both cells extracted with
resistance and capacitance, joined by the estimated wire loads of the routes between them. Every
figure below is from `signoff run signoff/aitenna.toml` as `make check` runs it on this tree; the
figures were read from `signoff run --release` of the same configuration, and the final clean-clone
CI run printed the same. The source column says whether a figure comes from the extracted circuit,
from the schematic leaves with estimated wire loads, or from the real-number model (doc/model.md),
which is fitted at each corner and sample from block runs of the same extracted cells. Figures that
are not met stand in signoff/pending, which `make check` prints at its end.

| row | limit | worst | source | bench, corner | status |
|---|---|---|---|---|---|
| gain | at least 13 dB | 17.61 dB | extracted | ac, ss_hot_lowres | met |
| s11 | at most -10 dB | -11.90 dB | extracted | ac, ss_hot | met |
| nf | at most 4.8 dB | 4.61 dB | extracted | noise, ss_hot_lowres (4.48 dB at ss_hot, 3.55 dB at tt) | met |
| iip3 | at least -10 dBm | 1.72 dBm | schematic | iip3, ss_hot_lowres | met |
| imbalance | within 0.6 dB, mean and 3 sigma | -0.30 to +0.30 dB at ss_hot, -0.15 to +0.35 dB at ss_hot_lowres | schematic | imbalance, 30 samples at each | met |
| nf_vs_baseline | at least 1.0 dB | 2.19 dB | schematic | baseline, tt | met |
| power | at most 40 mW | 38.1 mW | extracted | power, tt | met |
| function_tt | at least 13 dB | 18.44 dB | extracted | function, tt | met |
| function | at least 13 dB | 17.65 dB | extracted | function, ss_hot_lowres | met |
| startup_enable | at most 5000 ns | 2491 ns | extracted | startup, ss_hot | met |
| startup_supply | at most 5000 ns | 2309 ns | extracted | startup, ss_hot | met |
| bias_loop | at most -3 dB | -7.59 dB | schematic | bias_loop, ss_cold | met |
| mixer_on | at least 0.4 V | 0.84 V | schematic | margins, ss_cold | met |
| margin_sink_cg, margin_buffer_sink, margin_cs, margin_casc, margin_replica_feed | at least 0.05 V | 0.056 V (replica feed) | schematic | margins, ss_hot_lowres | met |
| nf_fast_hot | at most 4.8 dB | 4.44 dB | extracted | noise, ff at 1.62 V and 125 C | met |
| s11_fast_hot | at most -10 dB | -12.42 dB | extracted | ac, ff at 1.62 V and 125 C | met |
| model_verilator | at most 0.5 dB | 0.034 dB | model against extracted | model, ss_hot | met |
| model_icarus | at most 0.5 dB | 0.034 dB | model against extracted | model, ss_hot | met |
| nf_500 (stretch) | at most 3.5 dB | 3.31 dB | extracted | noise, tt | met, printed only |
| iip2_model (stretch) | at least +20 dBm | not measured; +5.44 dBm at the worst of the 59 samples read | model | model_iip2, 30 samples at ss_hot and ss_hot_lowres | missed, printed only |

The noise figure is highest at 1 GHz, the top of the band. The CG and CS units run one current per
unit (182 and 185 uA at tt, read by the margins bench), so the two paths track over the corners, and
the balance is set by the load counts. Both slow, hot corners of the imbalance row, with high and
with low poly and MIM, hold the nominal 900 MHz balance within 0.1 dB on the schematic (`signoff sim
signoff/aitenna.toml ac --schematic`). Against the clean-clone CI run of the tree before the bias
was drawn (1037 s, with the bias as a schematic), drawing the bias moved the supply power at tt from
37.9 to 38.1 mW and the slowest settling from enable from 2327 to 2491 ns (ss_hot), and no figure by
more than its margin. doc/failures.md gives the notes of the bias layout step: the outputs first
sensed on their current tracks, which had raised the power to 39.33 mW, and the reference current
that the extracted heads of the constant-gm resistor lower by 3 %.

The model agrees with the transistors' gain at 500 MHz within 0.014 to 0.034 dB at the five corners,
the same in Verilator and Icarus, and its noise figure at 500 MHz within 0.01 dB. Its IIP2 at tt,
+4.79 dBm in the model bench and +4.86 dBm in the model_iip2 bench, lies within 0.1 dB of the
transistors' two-tone figure of the whole circuit, +4.76 dBm (one run of `make iip2-check` on this
tree). The IIP2 stretch row is missed: the CS stage's own second-order term sets it, and it stands
in signoff/pending with its best figure. In this tree's runs the fit also refuses one of the 60
samples (ss_hot_lowres sample 10, whose CG a2 lies 57.7 degrees off the real axis in the CI run and
57.8 in the release run), so signoff prints the stretch row as not measured. The second planted
circuit fault opens one CS replica unit in the bias block, in the leaf schematic and in the drawn
order of the replica row, and the imbalance row catches it. When it was first planted, on the
schematic bias, it moved the model's CS gain by 0.8 dB.

`signoff run signoff/aitenna_core.toml` judges the drawn core and ends SIGNOFF PASS: no DRC
violation, LVS matching 127 devices and 10 ports, the planted layout fault caught by LVS, and its
one row, the core's gain at 500 MHz with the extracted bias feeding it, 17.47 dB at worst
(ss_hot_lowres; 18.24 dB at tt). `signoff run signoff/aitenna_biasgen.toml` judges the drawn bias
and ends SIGNOFF PASS: no DRC violation, LVS matching 74 devices and 8 ports against the leaf, and
its row bias_loop_drawn, the constant-gm loop gain with the loop cut by connection in the extracted
cell, -7.60 dB at worst (ss_hot_lowres) against -3 dB. The cells are 28,509 and 42,308 um².

### Towards a release

`signoff run --release` was run once on each configuration of this tree, in a clean clone:
signoff/aitenna_biasgen.toml, signoff/aitenna_core.toml and signoff/aitenna.toml each ended
SIGNOFF PASS. What stands between the project and a release is outside those bars:

- The stretch row iip2_model is missed (+5.44 dBm against +20 dBm), and in this tree the fit
  refuses one sample, so the row is not measured. It gates nothing and stands in signoff/pending.
- The top level is a SPICE netlist with estimated wire loads between the two drawn cells, as the
  specification allows, so there is no single drawn macro with a LEF abstract and a pin table for
  an integrator yet.
- `make crossings`, `make noise-budget` and `make iip2-check` run outside CI. Each was run once on
  this tree (doc/crossings.md and the datasheet).

The datasheet (doc/datasheet.md) gives every corner, the schematic figures beside the extracted
ones, the noise budget and both layouts. doc/design_review.rst holds the review findings with the
row that covers each one.

## Use

`make` netlists the xschem cells into build/xschem, draws the core and the bias, runs the main
benches (ac, noise, power, function) at tt with `signoff sim` on the extracted cells and prints the
results table.

`make layout` draws both cells with Magic into build/layout: aitenna_core from
layout/aitenna_core.tcl, then aitenna_biasgen from layout/aitenna_bias.tcl.

`make model` builds the real-number model into build/model, as a Verilator binary and an Icarus
Verilog image from the same sources in model/.

`make check` builds everything from source (netlists, layout and model), runs the pytest tests of
the measurement code and the model, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending. It is the test command that CI runs (`bash .ci/run`).

A whole `bash .ci/run` took 1048 s on this 8-core machine, in a fresh clone with an empty HOME and
only the shared specification folder beside it, so the lock check ran (install, netlists, both
layouts, the model's two builds, 267 tests and the three signoff runs with their planted faults),
against the aim of 30 minutes. Of it, the spec check of signoff/aitenna.toml, which holds the model
benches, took 749 s and its faults check 170 s.

`make noise-budget` prints the excess noise factor by block at 500 MHz and at 1 GHz, the top of the
band, at tt and ss_hot_lowres. It runs the schematic leaves, the same leaves with the estimated
finger gate resistance, and the extracted core and bias with their wiring by net, and heads each
table with its corner, form and frequency. It runs outside CI.

`make crossings` runs the shortest bench of each block at the crossing corners, once and outside
CI (doc/crossings.md).

`make plots` redraws the datasheet curves (doc/gain_s11_tt.png, doc/nf_tt.png and
doc/model_gain_tt.png) from runs at tt.

`make iip2-check` runs the transistors' two-tone IIP2 of the whole circuit at tt beside the model's,
once and outside CI.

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
| xschem/ | leaf schematics aitenna_bias, aitenna_cg, aitenna_cs, aitenna_buffer, the drawn cells' schematics aitenna_core and aitenna_biasgen with the leaves' symbols, and the xschemrc |
| layout/ | the Magic Tcl scripts that draw aitenna_core (aitenna_core.tcl) and aitenna_biasgen (aitenna_bias.tcl) |
| spice/ | the top level aitenna, the two drawn cells joined with the estimated wire loads of the routes between them |
| benches/ | one ngspice deck a bench, the bias loop's command bench (bias_loop.py, leaf or drawn cell), the model's command benches, the source and mixer-input fixtures, the leaf composition, the core and whole-circuit netlists of the model's runs, and the configurations run outside CI (crossings, noise budget, IIP2 check) |
| model/ | the real-number SystemVerilog model, one module a block, and its bench |
| measure/ | Python measurements run after the decks (noise figure, noise budget, IIP3, IIP2, settling, tone gain), the model's fit and its runner |
| signoff/ | the configurations (aitenna for the specification's rows, aitenna_core and aitenna_biasgen for the drawn cells), the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, model, design review, layout, bias, crossing corners, design failures |
