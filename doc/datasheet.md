# Aitenna datasheet

Aitenna is a wideband balun-LNA for 0.15 to 1.0 GHz on SKY130 1.8 V devices. A common-gate stage
matches the 50 ohm source, and a cascoded common-source stage of opposite gain, driven through a
22 pF stacked MIM coupling capacitor, balances the output and cancels the common-gate transistor's noise.
Source followers drive the two inputs of a following passive mixer.

The source in every testbench is a 50 ohm resistor behind a 1 nF board DC block, then the package
pin, a 1.5 nH bond wire with 0.31 ohm and 0.3 pF of pad capacitance. Each output is loaded with one
passive-mixer input, a 1 pF MIM capacitor to a 10/0.15 um nfet_01v8 switch with its gate at vdd.

## Where the figures come from

Every figure in the performance tables comes from `signoff run signoff/aitenna.toml`, run by
`make check` in the clean-clone CI run of this tree (1437 s), unless a column says otherwise. Each row states its source:

- extracted: the top level `aitenna`, that is the drawn core `aitenna_core` and the drawn bias
  `aitenna_biasgen`, each extracted by Magic with resistance and capacitance, joined by the
  estimated wire loads of the routes between them (spice/aitenna.spice). Signoff prints these rows
  as met or missed on extracted layout.
- schematic: the leaf cells composed with estimated wire loads (benches/leaves.spice), where the
  specification holds the row on the schematic (IIP3, imbalance, the baseline comparison) or the
  figure needs device probes (the margins, and the bias core's loop gain, whose leaf row cuts the
  loop at the leaf's own devices).
- model: the real-number SystemVerilog model (doc/model.md), fitted at each corner and sample from
  block runs of the same extracted core and extracted bias, and run in Verilator and Icarus Verilog.
  Its figures come from the model and model_iip2 benches of the same signoff run.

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
| gain, lowest in band (dB) | extracted | at least 13 | 18.36 | 18.16 | 17.60 | 18.02 | 17.98 |
| S11, highest in band (dB) | extracted | at most -10 | -12.94 | -11.84 | -13.27 | -13.67 | -13.22 |
| NF, highest in band (dB) | extracted | at most 4.8 | 3.52 | 4.47 | 4.57 | 3.05 | 2.88 |
| IIP2, 450 and 550 MHz, 100 MHz product (dBm) | extracted | at least +16.8 (project row) | 24.50 | 25.76 | 23.83 | 19.88 | 28.79 |
| IIP2, FM pair 96 and 104 MHz, 200 MHz sum (dBm) | extracted | at least +18.1 (project row) | 25.46 | 24.73 | 24.81 | 21.13 | 30.06 |
| gain of a 500 MHz tone from enable (dB) | extracted | at least 13 | 18.40 | 18.42 | 17.63 | 18.08 | 18.09 |
| settling from enable (ns) | extracted | at most 5000 | 1859 | 2491 | 1609 | 1501 | 1407 |
| settling from a supply ramp (ns) | extracted | at most 5000 | 1726 | 2310 | 1400 | 1320 | 1263 |
| IIP3, 450 and 550 MHz (dBm) | schematic | at least -10 | 7.08 | 3.06 | 1.46 | 9.03 | 5.87 |
| bias core loop gain (dB) | schematic | at most -3 | -7.88 | -8.07 | -7.62 | -7.59 | -7.83 |
| bias core loop gain, drawn bias (dB) | extracted bias | at most -3 | -7.86 | | -7.60 | | -7.82 |
| mixer switch overdrive (V) | schematic | at least 0.4 | 1.09 | 0.98 | 0.98 | 0.84 | 1.24 |
| input resistance at 150 MHz (ohm) | extracted | | 55.7 | 65.2 | 53.2 | 47.0 | 49.3 |
| gcs/rfin at 500 MHz (dB) | extracted | | -0.43 | -0.38 | -0.48 | -0.48 | -0.49 |
| outp over outn at 900 MHz (dB) | extracted | | -0.12 | -0.21 | 0.01 | 0.41 | -0.35 |
| outp against -outn at 900 MHz (degrees) | extracted | | -5.43 | -6.63 | -5.11 | -5.10 | -4.09 |
| the same, largest over the band (degrees) | extracted | | 5.73 | 6.96 | 5.39 | 5.38 | 4.32 |

The noise figure is highest at 1 GHz at every corner. The drawn bias's loop gain is the row
bias_loop_drawn of `signoff run signoff/aitenna_biasgen.toml`, at that configuration's three
corners, with the loop cut by connection in the extracted bias (doc/bias.md). The last five rows
are printed by the ac bench and gate nothing. The phase rows miss the plan's 5 degrees at four corners; most of the lag is on the extracted ncg net (doc/design_review.rst, I4). gcs/rfin is the loss of the coupling divider from rfin to the CS gates, which
refers the CS noise up by its square.

| row | source | limit | figure |
|---|---|---|---|
| imbalance at 900 MHz, mean and 3 sigma of 30 mismatch samples at ss_hot | schematic | within 0.6 dB | -0.19 to +0.39 dB (samples -0.05 to +0.31 dB) |
| the same at ss_hot_lowres | schematic | within 0.6 dB | -0.10 to +0.40 dB (samples +0.01 to +0.34 dB) |
| NF at 500 MHz below the common-gate baseline, tt | schematic | at least 1.0 dB | 2.23 dB |
| supply power, tt | extracted | at most 40 mW | 38.2 mW |
| NF at ff, 1.62 V, 125 C, low poly (row nf_fast_hot) | extracted | at most 4.8 dB | 4.41 dB |
| S11 at ff, 1.62 V, 125 C, low poly (row s11_fast_hot) | extracted | at most -10 dB | -12.35 dB |
| NF at 500 MHz, tt (stretch row) | extracted | at most 3.5 dB | 3.28 dB |
| model's gain error at 500 MHz, Verilator (row model_verilator) | model against extracted | at most 0.5 dB | 0.039 dB (ss_hot), 0.017 to 0.039 dB at the five corners |
| model's gain error at 500 MHz, Icarus (row model_icarus) | model against extracted | at most 0.5 dB | 0.039 dB (ss_hot), the same as Verilator at every corner |
| IIP2 of the model at the worst of 30 mismatch samples (stretch row iip2_model) | model | at least +20 dBm | not measured: the fit refused ss_hot samples 1, 5, 24, 28 and 30, whose differential a2 lies 47 to 70 degrees off the real axis; of the 55 it read, +19.56 dBm at ss_hot (samples +19.56 to +30.77 dBm) and +19.23 dBm at ss_hot_lowres (+19.23 to +27.95 dBm), missed |

The squarer moves the nominal balance at 900 MHz by +0.08 to +0.13 dB at every corner, because its
pair passes a little of the outputs' common mode into ncs, so the imbalance samples sit about 0.1 dB
higher than before it.

### Balance and unit current

Both stages are built from one unit transistor and run one current per unit, so their
transconductances move together over the corners, and the output balance is set by the unit counts
(8 CG, 34 CS) and the load counts (6 R_CG, 26 R_CS). The margins bench reads the current of a unit
in each stage on the schematic leaves.

| corner | CG unit (uA) | CS unit (uA) | CS over CG | balance at 900 MHz, schematic (dB) | balance at 900 MHz, extracted (dB) |
|---|---|---|---|---|---|
| tt | 182.1 | 185.4 | 1.018 | 0.02 | -0.12 |
| ss_hot | 187.1 | 186.4 | 0.997 | 0.10 | -0.21 |
| ss_hot_lowres | 259.4 | 259.9 | 1.002 | 0.12 | 0.01 |
| ss_cold | 177.7 | 179.7 | 1.011 | 0.49 | 0.41 |
| ff_cold | 189.6 | 204.3 | 1.077 | -0.35 | -0.35 |

The schematic balance comes from `signoff sim benches/main.toml ac --schematic` at each corner
on this tree, the extracted one from the signoff run. At ff_cold the supply is 1.98 V, and the short-channel
error of the mirrors (doc/failures.md) moves the CS units 8 % above the CG units.

### Schematic against extracted

The table below puts the same rows on the schematic (core and bias) beside the extracted figures
above. The schematic rows come from `signoff sim benches/main.toml ac --schematic` and `... noise
--schematic` at each corner on this tree.

| row | source | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gain (dB) | schematic | 18.73 | 18.78 | 17.99 | 18.45 | 18.39 |
| gain (dB) | extracted | 18.36 | 18.16 | 17.60 | 18.02 | 17.98 |
| S11 (dB) | schematic | -15.96 | -14.15 | -16.25 | -15.96 | -16.18 |
| S11 (dB) | extracted | -12.94 | -11.84 | -13.27 | -13.67 | -13.22 |
| NF (dB) | schematic | 3.05 | 3.90 | 4.03 | 2.62 | 2.47 |
| NF (dB) | extracted | 3.52 | 4.47 | 4.57 | 3.05 | 2.88 |

![Gain and S11 at tt](gain_s11_tt.png)

![Noise figure at tt](nf_tt.png)

The two plots are drawn by doc/plot_curves.py (`make plots`) from `signoff sim` runs of the ac and
noise benches at tt, on the extracted core and bias, in one run of `make plots` on this tree.

## Model against transistors

The model bench fits the model at each corner from block runs of the extracted core and compares it
with the whole circuit's own AC run at 500 MHz (doc/model.md). Every figure in this table is from
that bench in `signoff run signoff/aitenna.toml`. The gains are from the pin. A path's two poles are
a pair at f0 with quality factor Q, complex at every corner. The transistors' NF is from the block's
.noise run at 500 MHz, and the model's from the output noise of a 2^19-step run, referred back
through its gain.

| figure | source | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| gain at 500 MHz (dB) | extracted | 18.40 | 18.35 | 17.63 | 18.08 | 18.09 |
| gain at 500 MHz (dB) | model | 18.42 | 18.39 | 17.65 | 18.10 | 18.11 |
| CG path a1 from the pin | model | 4.153 | 4.216 | 3.830 | 4.100 | 3.899 |
| CS path a1 from the pin | model | -4.129 | -4.167 | -3.754 | -3.858 | -4.018 |
| CG pole pair f0 (GHz), Q | model | 1.76, 0.75 | 1.67, 0.67 | 1.81, 0.74 | 1.79, 0.77 | 1.87, 0.81 |
| CS pole pair f0 (GHz), Q | model | 1.93, 0.78 | 1.86, 0.70 | 1.98, 0.78 | 1.97, 0.79 | 2.01, 0.85 |
| CG path a2 (1/V), a3 (1/V^2) | model | -6.2, -40 | -4.6, -51 | -1.3, -59 | -6.9, -54 | -5.6, -37 |
| CS path a2 (1/V), a3 (1/V^2) | model | -7.4, -28 | -5.5, -12 | -2.9, 12 | -9.3, -54 | -6.3, -16 |
| differential a2 (1/V), its angle off the real axis (degrees) | model | 1.13, 15 | 0.86, 24 | 1.56, 10 | 2.37, 5 | 0.68, 15 |
| path balance at 500 MHz (dB) | model | 0.01 | 0.02 | 0.14 | 0.50 | -0.28 |
| input-referred noise (nV/sqrt(Hz)) | model | 0.950 | 1.127 | 1.161 | 0.863 | 0.835 |
| NF at 500 MHz (dB) | extracted | 3.28 | 4.13 | 4.29 | 2.86 | 2.72 |
| NF at 500 MHz (dB) | model | 3.27 | 4.12 | 4.28 | 2.85 | 2.71 |
| IIP2, nominal (dBm) | model | 27.3 | 29.0 | 23.9 | 21.2 | 31.9 |
| IIP2, 450 and 550 MHz (dBm) | extracted | 24.50 | 25.76 | 23.83 | 19.88 | 28.79 |
| IIP2, FM pair (dBm) | extracted | 25.46 | 24.73 | 24.81 | 21.13 | 30.06 |

The transistors' two-tone IIP2 of the whole circuit comes from the iip2 and iip2_fm benches of the
same signoff run, read at 6.25 and 12.5 mV EMF a tone with IM2 growing 2.00 to 2.08 dB per dB. The
model bench takes each a2 to zero amplitude from the 25 and 50 mV levels. The model_iip2 bench,
whose a2 comes from the 25 mV level alone, reads +25.01 dBm at 450/550 MHz and +24.51 dBm at the
FM pair at the nominal tt sample, against +24.50 and +25.44 dBm on the transistors (one run of
`make iip2-check` on this tree). The CS path's a2 is now mostly cancelled by the output squarer,
which injects its square term into the CS path alone. The differential a2 (the CG path's less the
CS path's) is what is left, 4 to 16 % of its value before the squarer (1.13 against 15.1 /V at
tt), and part of it lies in quadrature, which the model does not hold.

| stretch row iip2_model, model at 30 mismatch samples | ss_hot | ss_hot_lowres |
|---|---|---|
| samples read | 25 (1, 5, 24, 28 and 30 refused) | 30 |
| IIP2, worst to best (dBm) | +19.56 to +30.77 | +19.23 to +27.95 |

The CS path's a3 lies 18 to 55 degrees off the real axis at the five corners. The model keeps the
in-phase part, and no figure of the model bench uses a3.

![Model against transistors at tt](model_gain_tt.png)

The curve is drawn by doc/plot_model.py (`make plots`) from the model bench's fit at tt, run in
Verilator at ten frequencies, against the ac bench's sweep of the whole circuit, and the script
prints the difference at each frequency. The model reads within 0.04 dB from 150 to 800 MHz, 0.09 dB
low at 900 MHz and 0.18 dB low at 1 GHz, where the paths' fitted pairs lose the rise of the
differential gain.

## Noise budget

`make noise-budget` splits the excess noise factor F - 1 at 500 MHz and at 1 GHz by block from a
.noise run with device contributions, at tt and ss_hot_lowres. It runs the schematic leaves, the
same leaves with the finger gate resistance that the kit's models leave out, and the whole circuit
with the extracted core and the extracted bias, where the wiring resistance of each net is its own
term. The tables below are from one run of `make noise-budget` on the tree before the output
squarer and were not run again in full. In a partial run on this tree (schematic leaves, tt) the
squarer's devices added 0.0056 to F - 1 at 500 MHz and 0.0058 at 1 GHz, which `make noise-budget`
counts under "other" with a line for each device. The bias block, its devices and its wiring, falls
under "other".

| block | tt, schematic | tt, extracted | ss_hot_lowres, schematic | ss_hot_lowres, extracted |
|---|---|---|---|---|
| CS transistors | 0.403 | 0.397 | 0.609 | 0.601 |
| sink transistors and resistors | 0.222 | 0.217 | 0.332 | 0.323 |
| R_CG | 0.223 | 0.229 | 0.325 | 0.334 |
| buffers, followers and sinks | 0.071 | 0.080 | 0.120 | 0.135 |
| R_CS | 0.050 | 0.053 | 0.073 | 0.078 |
| CG transistors | 0.006 | 0.010 | 0.008 | 0.016 |
| wiring |  | 0.134 |  | 0.190 |
| other | 0.016 | 0.024 | 0.021 | 0.033 |
| F - 1 in all, 500 MHz | 0.990 | 1.145 | 1.488 | 1.710 |

At 1 GHz, where the noise figure is highest, the split is:

| block | tt, schematic | tt, extracted | ss_hot_lowres, schematic | ss_hot_lowres, extracted |
|---|---|---|---|---|
| CS transistors | 0.411 | 0.421 | 0.621 | 0.634 |
| sink transistors and resistors | 0.237 | 0.234 | 0.354 | 0.347 |
| R_CG | 0.226 | 0.229 | 0.329 | 0.335 |
| buffers, followers and sinks | 0.091 | 0.120 | 0.149 | 0.192 |
| R_CS | 0.052 | 0.058 | 0.076 | 0.085 |
| CG transistors | 0.014 | 0.023 | 0.023 | 0.041 |
| wiring |  | 0.149 |  | 0.210 |
| other | 0.017 | 0.032 | 0.024 | 0.045 |
| F - 1 in all, 1 GHz | 1.047 | 1.265 | 1.575 | 1.889 |

From 500 MHz to 1 GHz F - 1 of the extracted circuit grows by 0.18 at ss_hot_lowres, most of it in
the buffers (0.057), the CS units (0.033), the CG units (0.025) and the sink (0.024). At 1 GHz the
wiring term splits into gcs 0.101, vss 0.031, ncg 0.020, ncs 0.019 and vb_sink 0.014, with every
other net under 0.01. Most of the gcs term is the poly inside the CS fingers, because Magic places each
finger's gate terminal in the middle of its channel.

The finger gate resistance is estimated from the drawn geometry in doc/layout.md: 1.5 ohm for the
136 CS fingers and 6.3 ohm for the 32 CG fingers. Added as lumped resistors in a simulation copy
of the leaf netlists, it adds 0.030 to 0.031 to F - 1 at tt (+0.07 dB) and 0.041 to 0.044 at ss_hot_lowres
(+0.07 dB) at both frequencies, nearly all of it from the CS gates. The extracted core already
carries part of this resistance in its gcs wiring, so the two must not be added.

## Layout

![Core layout](aitenna_core.png)

The core is drawn by layout/aitenna_core.tcl (`make layout`) and judged by
`signoff run signoff/aitenna_core.toml`: no DRC violation in the kit's KLayout deck or in Magic's
full rules, and LVS matches 138 devices and 10 ports. The cell is 28,509 um², and its extraction
holds 3341 fF of wiring (2730 fF before the output squarer, which fills the free area below C_C).
doc/layout.md describes the floorplan and the matching.

![Bias layout](aitenna_biasgen.png)

The bias is drawn as the cell aitenna_biasgen by layout/aitenna_bias.tcl (`make layout`) and judged
by `signoff run signoff/aitenna_biasgen.toml`: no DRC violation in either deck, and LVS matches 74
devices and 8 ports against the leaf schematic aitenna_bias. The cell is 248.6 by 170.2 um,
42,308 um², of which the RC filters' 25 MIM plates take the lower half, and its extraction holds
3322 fF of wiring. The PMOS mirror fingers of all outputs are interleaved in one row, the
constant-gm pair (1 and K = 8 units) is one common-centroid row with dummies, and the replicas use
the core's 4/0.15 um unit. doc/bias.md describes the floorplan, the orders and the sense
tracks of the outputs.

The two cells take 70,817 um² together, before the top level that joins them is drawn. The figures
are from the clean-clone CI run of this tree. The pictures are drawn by
doc/plot_layout.py from the GDS that `make layout` writes.

## Operating point

The levels below are the averages that the function bench prints just before its tone starts, on
the extracted core and bias. The margins are Vds - Vdsat of the lowest unit of each group (|Vds| - |Vdsat|
for XMPG and the squarer pair), from the margins bench on the schematic leaves, each held to at
least 50 mV by a row. The squarer column is the lowest of its pair, its reference and its cascode.
Both tables are from the clean-clone CI run of this tree.

| corner | rfin (V) | vg_cg (V) | ncg (V) | ncs (V) | outp (V) | outn (V) | supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.54 | 1.26 | 1.43 | 1.44 | 0.75 | 0.77 | 21.25 |
| ss_hot | 0.63 | 1.39 | 1.17 | 1.17 | 0.48 | 0.49 | 21.42 |
| ss_hot_lowres | 0.64 | 1.43 | 1.15 | 1.17 | 0.43 | 0.46 | 29.04 |
| ss_cold | 0.41 | 1.20 | 1.32 | 1.33 | 0.57 | 0.58 | 20.33 |
| ff_cold | 0.51 | 1.17 | 1.66 | 1.65 | 0.99 | 0.99 | 22.87 |

| corner | vdd - vg_cg (V) | CG sink (V) | CS (V) | cascode (V) | buffer sink (V) | XMPG (V) | squarer (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.53 | 0.126 | 0.318 | 0.871 | 0.547 | 0.445 | 0.260 |
| ss_hot | 0.22 | 0.106 | 0.346 | 0.492 | 0.203 | 0.111 | 0.174 |
| ss_hot_lowres | 0.18 | 0.082 | 0.344 | 0.432 | 0.116 | 0.056 | 0.106 |
| ss_cold | 0.41 | 0.072 | 0.274 | 0.856 | 0.408 | 0.340 | 0.111 |
| ff_cold | 0.80 | 0.155 | 0.305 | 1.150 | 0.823 | 0.725 | 0.246 |

## Design summary

The stage currents are the design values that the mirror ratios set, with the unit currents that
the margins bench reads at tt. The bias takes the rest of the 21.25 mA that the function bench reads
at tt.

| block | devices | current at tt |
|---|---|---|
| CG stage | 8 units nfet_01v8_lvt 16/0.15 um (4 fingers), load 6 res_high_po 2.85 x 12 um units, sink 6 units of 40/0.25 um each over a 2.85 x 10.2 um resistor | 1.46 mA (8 x 182 uA) |
| CS stage | 34 units, cascode 17 units, load 26 resistor units, C_C six 30 x 30 um cap_mim_m3_1 plates each under a 30 x 30 um cap_mim_m3_2 plate, R_B 15 kohm | 6.3 mA (34 x 185 uA) |
| buffers | follower 360/0.15 um in 72 fingers with body on source, sink 4 units of 80/0.45 um | 5.7 mA each |
| output squarer | pair of pfet_01v8 108/0.25 um (24 fingers each), gates coupled from outp and outn by 30 x 30 um stacked MIM pairs and biased through 25 um res_high_po_0p35, drains on ncs; reference nfet_01v8_lvt 4/0.15 um under a 2/0.15 um cascode into a pfet_01v8 45/0.25 um diode | about 0.05 mA in its reference, by the mirror ratios; the pair's 0.22 mA flows into ncs and replaces part of the R_CS current |
| bias | K = 8 constant-gm core, start-up, enable, replicas, the CG replica's low-Vdsat leg and RC filters (doc/bias.md) | 2.44 mA, drawn (bias_drawn bench) |
