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
           R_CG (4 load units)              R_CS (12 load units)
                  |                                |
      +--------- ncg ---> [buffer] ---> outp      ncs ---> [buffer] ---> outn
      |           |                                |
      |  vg_cg -- M_CG (4 units)       vb_casc -- M_CASC (5 units)
      |           |                                |
 rfin +-----------+---- C_C ---- gcs ----------- M_CS (15 units)
      |                           |                |
      |  vb_sink -- M_SINK        R_B -- vb_cs    vss
      |    (5 degenerated units)
      |
 en -> [aitenna_bias: constant-gm core, start-up, enable, replicas, filters]
            -> vg_cg vb_sink vb_cs vb_casc vb_buf
```

## Results

Every figure below is on the schematic transistors with estimated wire loads, from
`signoff run signoff/aitenna.toml` as `make check` runs it in a clean clone (the bench and the
corner of the worst value are named). The
core is not drawn yet, so no figure is from an extracted layout, and the model rows have no model
yet. Rows that are not met stand in signoff/pending.

| row | limit | worst | bench, corner | status |
|---|---|---|---|---|
| gain | at least 13 dB | 16.37 dB | ac, ss_hot_lowres | met on the schematic |
| s11 | at most -10 dB | -11.46 dB | ac, ss_hot | met on the schematic |
| nf | at most 4.8 dB | 5.15 dB | noise, ss_hot_lowres (4.96 dB at ss_hot, 3.81 dB at tt) | not met |
| iip3 | at least -10 dBm | -3.65 dBm | iip3, ss_hot_lowres | met |
| imbalance | within 0.6 dB, mean and 3 sigma | -0.42 to +0.47 dB | imbalance, ss_hot, 30 samples | met |
| nf_vs_baseline | at least 1.0 dB | 2.10 dB | baseline, tt | met |
| power | at most 40 mW | 29.3 mW | power, tt | met |
| function_tt | at least 13 dB | 18.06 dB | function, tt | met |
| function | at least 13 dB | 16.37 dB | function, ss_hot_lowres | met |
| startup_enable | at most 5000 ns | 1870 ns | startup, ss_hot | met |
| startup_supply | at most 5000 ns | 1725 ns | startup, ss_hot | met |
| bias_loop | at most -3 dB | -7.59 dB | bias_loop, ss_cold | met |
| mixer_on | at least 0.4 V | 0.84 V | function, ss_cold | met |
| model_verilator, model_icarus | at most 0.5 dB | | | model not built |
| nf_500 (stretch) | at most 3.5 dB | 3.72 dB | noise, tt | not met, printed only |
| iip2_model (stretch) | at least +20 dBm | | | model not built |

The datasheet (doc/datasheet.md) gives every corner, and doc/design_review.rst the review findings
with the row that covers each one.

## Use

`make` netlists the four xschem leaf cells into build/xschem, runs the main benches (ac, noise,
power, function) at tt with `signoff sim` and prints the results table.

`make check` builds everything from source, runs the pytest tests of the measurement code, and runs
`signoff run` on every configuration in signoff/. It is the test command that CI runs
(`bash .ci/run`).

A whole `bash .ci/run` took 155 s on this 8-core machine (install, netlists, 80 tests and the
signoff run with its planted fault), against the aim of 30 minutes.

`make crossings` runs the shortest bench of each block at the crossing corners, once and outside
CI (doc/crossings.md).

`make plots` redraws the datasheet curves (doc/gain_s11_tt.png and doc/nf_tt.png) from runs at tt.

## Tools

You need ngspice, xschem and the SKY130 PDK under $PDK_ROOT (sky130A), GNU make, Python 3 with the
packages of requirements.txt (numpy, scipy, pytest and, for `make plots`, matplotlib), and the
project's sign-off tool `signoff`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.
SIGNOFF OPEN means that every failure is on the pending list, and is not a sign-off.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics aitenna_bias, aitenna_cg, aitenna_cs, aitenna_buffer, and the xschemrc |
| spice/ | the top level aitenna with the estimated wire loads |
| benches/ | one ngspice deck a bench, the source and mixer-input fixtures, the leaf composition |
| measure/ | Python measurements run after the decks (noise figure, IIP3, settling, tone gain) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, bias note, crossing corners, design failures |
