# Aitenna datasheet

Aitenna is a wideband balun-LNA for 0.15 to 1.0 GHz on SKY130 1.8 V devices. A common-gate stage
matches the 50 ohm source, and a cascoded common-source stage of opposite gain, driven through an
11 pF coupling capacitor, balances the output and cancels the common-gate transistor's noise.
Source followers drive the two inputs of a following passive mixer.

The source in every testbench is a 50 ohm resistor behind a 1 nF board DC block, then the package
pin, a 1.5 nH bond wire with 0.31 ohm and 0.3 pF of pad capacitance. Each output is loaded with one
passive-mixer input, a 1 pF MIM capacitor to a 10/0.15 um nfet_01v8 switch with its gate at vdd.

## Where the figures come from

Every figure in the performance tables comes from `signoff run signoff/aitenna.toml`, run by
`make check` on this tree, unless a column says otherwise. Each row states its source:

- extracted: the top level `aitenna`, that is the schematic of the bias block with the drawn core
  `aitenna_core` extracted by Magic with resistance and capacitance. Because the bias block is not
  drawn yet, signoff prints these rows as met or missed "on the schematic", although the core in
  them is the extracted layout.
- schematic: the leaf cells composed with estimated wire loads (benches/leaves.spice), where the
  specification holds the row on the schematic (IIP3, imbalance, the baseline comparison) or the
  figure needs device probes (the margins).
- model: none yet. The real-number model is not built, and its rows stand in signoff/pending.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input at the CG source, DC 0.41 to 0.65 V, so the board needs a DC block |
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

| row | source | limit | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| gain, lowest in band (dB) | extracted | at least 13 | 18.30 | 18.05 | 17.31 | 17.86 | 17.87 |
| S11, highest in band (dB) | extracted | at most -10 | -12.73 | -11.52 | -12.92 | -13.33 | -13.17 |
| NF, highest in band (dB) | extracted | at most 4.8 | 3.69 | 4.68 | **4.87** | 3.26 | 3.04 |
| gain of a 500 MHz tone from enable (dB) | extracted | at least 13 | 18.32 | 18.25 | 17.32 | 17.91 | 17.98 |
| settling from enable (ns) | extracted | at most 5000 | 1806 | 2420 | 1512 | 1325 | 1339 |
| settling from a supply ramp (ns) | extracted | at most 5000 | 1704 | 2279 | 1333 | 1269 | 1248 |
| IIP3, 450 and 550 MHz (dBm) | schematic | at least -10 | 5.36 | 1.16 | 0.54 | 6.18 | 6.61 |
| bias core loop gain (dB) | schematic | at most -3 | -7.88 | -8.07 | -7.62 | -7.59 | -7.83 |
| mixer switch overdrive (V) | schematic | at least 0.4 | 1.09 | 0.98 | 0.98 | 0.84 | 1.24 |
| input resistance at 150 MHz (ohm) | extracted | | 56.1 | 65.7 | 53.7 | 47.1 | 49.8 |

The noise figure misses the specification's 4.8 dB at ss_hot_lowres on the extracted core and
stands in signoff/pending with the attempts made to reach it. The same circuit on its schematic
reads 4.24 dB there.

| row | source | limit | figure |
|---|---|---|---|
| imbalance at 900 MHz, mean and 3 sigma of 30 mismatch samples at ss_hot | schematic | within 0.6 dB | -0.10 to +0.36 dB |
| NF at 500 MHz below the common-gate baseline, tt | schematic | at least 1.0 dB | 2.28 dB |
| supply power, tt | extracted | at most 40 mW | 36.2 mW |
| NF at ff, 1.62 V, 125 C, low poly (row nf_fast_hot) | extracted | at most 4.8 dB | 4.68 dB |
| S11 at ff, 1.62 V, 125 C, low poly (row s11_fast_hot) | extracted | at most -10 dB | -12.12 dB |
| NF at 500 MHz, tt (stretch row) | extracted | at most 3.5 dB | 3.41 dB |

### Schematic against extracted

The table below puts the same rows on the core's schematic beside the extracted figures above. The
schematic column comes from `signoff sim signoff/aitenna.toml ac --schematic` and `... noise
--schematic` at each corner on this tree.

| row | source | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gain (dB) | schematic | 18.76 | 18.75 | 17.78 | 18.43 | 18.33 |
| gain (dB) | extracted | 18.30 | 18.05 | 17.31 | 17.86 | 17.87 |
| S11 (dB) | schematic | -15.80 | -13.83 | -15.83 | -15.56 | -16.25 |
| S11 (dB) | extracted | -12.73 | -11.52 | -12.92 | -13.33 | -13.17 |
| NF (dB) | schematic | 3.17 | 4.03 | 4.24 | 2.76 | 2.60 |
| NF (dB) | extracted | 3.69 | 4.68 | 4.87 | 3.26 | 3.04 |

![Gain and S11 at tt](gain_s11_tt.png)

![Noise figure at tt](nf_tt.png)

The two plots are drawn by doc/plot_curves.py (`make plots`) from `signoff sim` runs of the ac and
noise benches at tt, on the extracted core.

## Noise budget

`make noise-budget` splits the excess noise factor F - 1 at 500 MHz and at 1 GHz by block from a
.noise run with device contributions, at tt and ss_hot_lowres. It runs the schematic leaves, the
same leaves with the finger gate resistance that the kit's models leave out, and the whole circuit
with the extracted core, where the wiring resistance of each net is its own term. The figures below
are the split at 500 MHz.

| block | tt, schematic | tt, extracted | ss_hot_lowres, schematic | ss_hot_lowres, extracted |
|---|---|---|---|---|
| CS transistors | 0.343 | 0.337 | 0.504 | 0.498 |
| sink transistors and resistors | 0.254 | 0.249 | 0.373 | 0.365 |
| R_CG | 0.222 | 0.230 | 0.336 | 0.349 |
| buffers, followers and sinks | 0.125 | 0.143 | 0.239 | 0.274 |
| R_CS | 0.043 | 0.046 | 0.064 | 0.069 |
| CG transistors | 0.008 | 0.015 | 0.017 | 0.032 |
| wiring | | 0.155 | | 0.223 |
| other | 0.016 | 0.017 | 0.022 | 0.024 |
| F - 1 in all | 1.011 | 1.191 | 1.556 | 1.835 |

At ss_hot_lowres the wiring term splits into gcs 0.089, vss 0.032, ncg 0.028, ncs 0.026 and
vb_buf 0.019, with every other net under 0.01. Most of the gcs term is the poly inside the CS
fingers, because Magic places each finger's gate terminal in the middle of its channel.

The finger gate resistance is estimated from the drawn geometry in doc/layout.md: 1.7 ohm for the
120 CS fingers and 6.3 ohm for the 32 CG fingers. Added as lumped resistors in a simulation copy
of the leaf netlists, it adds 0.034 to F - 1 at tt (+0.07 dB) and 0.045 at ss_hot_lowres
(+0.08 dB), nearly all of it from the CS gates. The extracted core already carries part of this
resistance in its gcs wiring, so the two must not be added.

## Layout

![Core layout](aitenna_core.png)

The core is drawn by layout/aitenna_core.tcl (`make layout`) and judged by
`signoff run signoff/aitenna_core.toml`: no DRC violation in the kit's KLayout deck or in Magic's
full rules, and LVS matches 116 devices and 10 ports. The cell is 28,372 um², and its extraction
holds 2054 fF and 11,244 resistors of wiring. doc/layout.md describes the floorplan and the
matching. The picture is drawn by doc/plot_layout.py from the GDS that `make layout` writes.

## Operating point

The levels below are the averages that the function bench prints just before its tone starts, on
the extracted core. The margins are Vds - Vdsat of the lowest unit of each group (|Vds| - |Vdsat|
for XMPG), from the margins bench on the schematic leaves, each held to at least 50 mV by a row.

| corner | rfin (V) | vg_cg (V) | ncg (V) | ncs (V) | outp (V) | outn (V) | supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.55 | 1.27 | 1.42 | 1.37 | 0.72 | 0.68 | 20.11 |
| ss_hot | 0.63 | 1.40 | 1.15 | 1.11 | 0.45 | 0.40 | 19.85 |
| ss_hot_lowres | 0.65 | 1.44 | 1.13 | 1.09 | 0.40 | 0.35 | 27.13 |
| ss_cold | 0.41 | 1.21 | 1.31 | 1.29 | 0.55 | 0.52 | 18.78 |
| ff_cold | 0.51 | 1.18 | 1.65 | 1.58 | 0.97 | 0.90 | 22.26 |

| corner | vdd - vg_cg (V) | CG sink (V) | CS (V) | cascode (V) | buffer sink (V) | XMPG (V) |
|---|---|---|---|---|---|---|
| tt | 0.53 | 0.116 | 0.245 | 0.819 | 0.540 | 0.445 |
| ss_hot | 0.22 | 0.091 | 0.253 | 0.423 | 0.215 | 0.111 |
| ss_hot_lowres | 0.18 | 0.059 | 0.232 | 0.371 | 0.138 | 0.056 |
| ss_cold | 0.41 | 0.064 | 0.209 | 0.818 | 0.402 | 0.340 |
| ff_cold | 0.80 | 0.146 | 0.240 | 1.110 | 0.802 | 0.725 |

## Design summary

The stage currents are the design values that the mirror ratios set. The bias takes the rest of
the 20.1 mA that the function bench reads at tt.

| block | devices | design current at tt |
|---|---|---|
| CG stage | 8 units nfet_01v8_lvt 16/0.15 um (4 fingers), load 5 res_high_po 2.85 x 10 um units, sink 6 units of 40/0.5 um each over a 2.85 x 8.88 um resistor | 1.5 mA |
| CS stage | 36 units, cascode 12 units, load 25 resistor units, C_C six 30 x 30 um MIM plates, R_B 25 kohm | 8.1 mA (36 x 225 uA) |
| buffers | follower 200/0.15 um in 40 fingers with body on source, sink 4 units of 80/0.25 um | 4 mA each |
| bias | K = 8 constant-gm core, start-up, enable, replicas, the CG replica's low-Vdsat leg and RC filters (doc/bias.md) | about 2.5 mA |
