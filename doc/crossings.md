# Crossing corners

The five signed-off corners pair each transistor corner with one poly and MIM corner. Before the
corners count as closed, the shortest bench of each block is run once at the crossings that the
specification's ranges allow: ff at 1.62 V and 125 C with both poly corners, and each transistor
corner with the other poly corner. `make crossings` runs the ac, noise, bias_loop and startup
benches there from benches/crossings.toml, outside CI. The table below is from one run of `make
crossings` on this tree, with the core and the bias extracted with resistance and capacitance, as
in signoff/aitenna.toml. The loop gain is the bias_loop bench on the leaf aitenna_bias.

| corner | process, vdd, temp, poly | gain (dB) | S11 (dB) | Rin at 150 MHz (ohm) | gcs/rfin (dB) | NF (dB) | loop gain (dB) | settling from enable (ns) | settling from ramp (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 17.23 | -12.42 | 57.9 | -0.48 | 4.44 | -7.71 | 1634 | 1450 |
| ff_hot_high | ff, 1.62 V, 125 C, high | 17.95 | -10.76 | 71.5 | -0.38 | 4.31 | -8.15 | 2553 | 2420 |
| ss_cold_high | ss, 1.62 V, -40 C, high | 18.69 | -12.75 | 58.4 | -0.37 | 2.91 | -7.93 | 2238 | 2082 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 18.71 | -11.92 | 61.7 | -0.38 | 2.72 | -8.18 | 2213 | 2139 |
| tt_high | tt, 1.8 V, 27 C, high | 18.68 | -12.26 | 61.5 | -0.38 | 3.49 | -8.06 | 2289 | 2186 |
| tt_low | tt, 1.8 V, 27 C, low | 17.99 | -13.59 | 49.4 | -0.48 | 3.67 | -7.64 | 1476 | 1315 |

Every block works at every crossing, and every figure meets its limit. The low-poly crossing of
fast devices at 1.62 V and 125 C is also held in CI, as the rows nf_fast_hot and s11_fast_hot on
the ff_cold corner of signoff/aitenna.toml.

The high-poly crossing of fast devices at 1.62 V and 125 C is the one that no corner can carry,
because a row's `at` cannot change the poly corner. There the input resistance is highest (high
poly lowers the constant-gm currents, so the CG transconductance, and raises R_CG), and S11 reads
-10.76 dB, 0.76 dB inside the specification's -10 dB. It read -10.43 dB before the changes that
closed the noise figure at 1 GHz, was run after each extracted attempt of those changes
(doc/failures.md), and read -10.67 dB with the bias block as a schematic, before the bias was
drawn. On the schematic the same crossing reads -12.64 dB (`signoff sim
benches/crossings.toml ac --schematic --corner ff_hot_high`), so most of the loss is the extracted
capacitance at rfin and gcs.
