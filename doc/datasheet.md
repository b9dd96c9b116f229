# Aitenna datasheet

Aitenna is a wideband balun-LNA for 0.15 to 1.0 GHz on SKY130 1.8 V devices. A common-gate stage
matches the 50 ohm source, and a cascoded common-source stage of opposite gain, driven through an
11 pF coupling capacitor, balances the output and cancels the common-gate transistor's noise.
Source followers drive the two inputs of a following passive mixer.

Every figure on this page comes from `signoff run signoff/aitenna.toml` (the run of `make check`
in a clean clone) on the schematic transistors, with the estimated wire loads of the top level and of gcs in the CS cell.
None comes from the real-number model, which is not built yet, or from an extracted layout, which
is not drawn yet. The source is a 50 ohm resistor behind a 1 nF board DC block, then the package pin,
a 1.5 nH bond wire with 0.31 ohm and 0.3 pF of pad capacitance. Each output is loaded with one
passive-mixer input, a 1 pF MIM capacitor to a 10/0.15 um nfet_01v8 switch with its gate at vdd.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input at the CG source, DC 0.45 to 0.60 V, so the board needs a DC block |
| outp | output | CG path, buffered, in phase with rfin |
| outn | output | CS path, buffered, inverted |
| en | input | 1.8 V CMOS enable, high is on, low turns every current off |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |

## Corners

| corner | process | vdd (V) | temperature (C) | poly and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_hot | ss | 1.62 | 125 | high |
| ss_hot_lowres | ss | 1.62 | 125 | low |
| ss_cold | ss | 1.62 | -40 | low |
| ff_cold | ff | 1.98 | -40 | low |

## Performance

| row | bench | limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| gain, lowest in band (dB) | ac | at least 13 | 18.04 | 17.50 | 16.37 | 17.68 | 17.73 |
| S11, highest in band (dB) | ac | at most -10 | -14.90 | -11.46 | -14.43 | -18.83 | -18.01 |
| NF, highest in band (dB) | noise | at most 4.8 | 3.81 | 4.96 | 5.15 | 3.24 | 3.02 |
| IIP3, 450 and 550 MHz (dBm) | iip3 | at least -10 | 2.56 | -2.41 | -3.65 | 2.20 | 3.24 |
| gain of a 500 MHz tone from enable (dB) | function | at least 13 | 18.06 | 17.68 | 16.37 | 17.68 | 17.77 |
| settling from enable (ns) | startup | at most 5000 | 1428 | 1870 | 1153 | 1066 | 1010 |
| settling from a supply ramp (ns) | startup | at most 5000 | 1297 | 1725 | 977 | 960 | 906 |
| bias core loop gain (dB) | bias_loop | at most -3 | -7.88 | -8.07 | -7.62 | -7.59 | -7.83 |
| mixer switch overdrive (V) | function | at least 0.4 | 1.09 | 0.98 | 0.98 | 0.84 | 1.24 |

The noise figure is above the specification's 4.8 dB at both 125 C corners and stands in
signoff/pending with the attempts made to reach it.

| row | bench and corner | limit | figure |
|---|---|---|---|
| imbalance at 900 MHz, mean and 3 sigma of 30 mismatch samples | imbalance, ss_hot | within 0.6 dB | -0.42 to +0.47 dB |
| NF at 500 MHz below the common-gate baseline | baseline, tt | at least 1.0 dB | 2.10 dB |
| supply power | power, tt | at most 40 mW | 29.3 mW |
| NF at 500 MHz (stretch row) | noise, tt | at most 3.5 dB | 3.72 dB |

![Gain and S11 at tt](gain_s11_tt.png)

![Noise figure at tt](nf_tt.png)

The two plots are drawn by doc/plot_curves.py (`make plots`) from `signoff sim` runs of the ac and
noise benches at tt.

## Operating point

The function bench prints these levels from the enabled operating point and from the transient just
before its tone starts. A margin is Vds - Vdsat of the named device, the lowest of its units.

| corner | rfin (V) | vg_cg (V) | vdd - vg_cg (V) | ncg (V) | ncs (V) | outp (V) | outn (V) | CG sink margin (V) | CS margin (V) | buffer sink margin (V) | supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.55 | 1.32 | 0.48 | 1.33 | 1.42 | 0.59 | 0.68 | 0.10 | 0.25 | 0.46 | 16.29 |
| ss_hot | 0.60 | 1.43 | 0.19 | 1.05 | 1.16 | 0.29 | 0.40 | 0.03 | 0.26 | 0.12 | 15.97 |
| ss_hot_lowres | 0.57 | 1.44 | 0.18 | 1.03 | 1.14 | 0.25 | 0.34 | -0.04 | 0.24 | 0.05 | 21.75 |
| ss_cold | 0.45 | 1.29 | 0.33 | 1.24 | 1.31 | 0.44 | 0.51 | 0.08 | 0.21 | 0.33 | 15.57 |
| ff_cold | 0.51 | 1.23 | 0.75 | 1.57 | 1.63 | 0.85 | 0.91 | 0.13 | 0.24 | 0.75 | 17.75 |

Note that the CG sink reaches the edge of saturation at ss_hot_lowres. Each of its units carries
920 ohm in its source, so its output resistance stays well above the input resistance there, and
the gain and match rows hold at that corner. The plan's rule of 0.1 V of margin at every corner
is not met at ss_hot and ss_hot_lowres.

## Design summary

The stage currents are the design values that the mirror ratios set. The bias current is the rest
of the 16.29 mA that the function bench reads at tt.

| block | devices | design current at tt |
|---|---|---|
| CG stage | 4 units nfet_01v8_lvt 16/0.15 um (4 fingers), load 4 res_high_po 2.85 x 10 um units, sink 5 units of 40/0.5 um each over a 2.85 x 7.4 um resistor | 1.5 mA |
| CS stage | 15 units, cascode 5 units, load 12 resistor units, C_C six 30 x 30 um MIM plates, R_B 25 kohm | 3.4 mA (15 x 225 uA) |
| buffers | follower 120/0.15 um with body on source, sink 4 units of 80/0.25 um | 4 mA each |
| bias | K = 8 constant-gm core, start-up, enable, replicas and RC filters (doc/bias.md) | 3.4 mA (the rest) |
