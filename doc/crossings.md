# Crossing corners

The five signed-off corners pair each transistor corner with one poly and MIM corner. Before the
corners count as closed, the shortest bench of each block is run once at the crossings that the
specification's ranges allow: ff at 1.62 V and 125 C with both poly corners, and each transistor
corner with the other poly corner. `make crossings` runs the ac, noise, bias_loop and startup
benches there from benches/crossings.toml, outside CI. The table below is from one run of the benches of `make crossings` on this tree (run eight at a
time with `signoff sim`), with the core and the bias extracted with resistance and capacitance, as
in signoff/aitenna.toml. The loop gain is the bias_loop bench on the leaf aitenna_bias.

| corner | process, vdd, temp, poly | gain (dB) | S11 (dB) | Rin at 150 MHz (ohm) | gcs/rfin (dB) | NF (dB) | loop gain (dB) | settling from enable (ns) | settling from ramp (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 17.19 | -12.35 | 57.9 | -0.49 | 4.41 | -7.71 | 1634 | 1450 |
| ff_hot_high | ff, 1.62 V, 125 C, high | 17.86 | -10.71 | 71.5 | -0.39 | 4.31 | -8.15 | 2553 | 2420 |
| ss_cold_high | ss, 1.62 V, -40 C, high | 18.59 | -12.69 | 58.4 | -0.38 | 2.90 | -7.93 | 2238 | 2081 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 18.66 | -11.86 | 61.7 | -0.39 | 2.70 | -8.18 | 2212 | 2139 |
| tt_high | tt, 1.8 V, 27 C, high | 18.60 | -12.19 | 61.5 | -0.38 | 3.48 | -8.06 | 2288 | 2186 |
| tt_low | tt, 1.8 V, 27 C, low | 17.97 | -13.51 | 49.4 | -0.48 | 3.63 | -7.63 | 1476 | 1315 |

Every block works at every crossing, and every figure meets its limit. The low-poly crossing of
fast devices at 1.62 V and 125 C is also held in CI, as the rows nf_fast_hot and s11_fast_hot on
the ff_cold corner of signoff/aitenna.toml.

The high-poly crossing of fast devices at 1.62 V and 125 C is the one that no corner can carry,
because a row's `at` cannot change the poly corner. There the input resistance is highest (high
poly lowers the constant-gm currents, so the CG transconductance, and raises R_CG), and S11 reads
-10.71 dB, 0.71 dB inside the specification's -10 dB (-10.76 dB before the output squarer). It
read -10.43 dB before the changes that
closed the noise figure at 1 GHz, was run after each extracted attempt of those changes
(doc/failures.md), and read -10.67 dB with the bias block as a schematic, before the bias was
drawn. On the schematic the same crossing reads -12.61 dB (`signoff sim
benches/crossings.toml ac --schematic --corner ff_hot_high`), so most of the loss is the extracted
capacitance at rfin and gcs.
