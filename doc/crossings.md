# Crossing corners

The five signed-off corners pair each transistor corner with one poly and MIM corner. Before the
corners count as closed, the shortest bench of each block is run once at the crossings that the
specification's ranges allow: ff at 1.62 V and 125 C with both poly corners, and each transistor
corner with the other poly corner. `make crossings` runs the ac, noise, bias_loop and startup
benches there from benches/crossings.toml, outside CI. The table below is from one run of `make
crossings` on this tree, with the core extracted with resistance and capacitance and the bias block
as a schematic, as in signoff/aitenna.toml.

| corner | process, vdd, temp, poly | gain (dB) | S11 (dB) | Rin at 150 MHz (ohm) | gcs/rfin (dB) | NF (dB) | loop gain (dB) | settling from enable (ns) | settling from ramp (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 17.23 | -12.27 | 58.3 | -0.49 | 4.40 | -7.71 | 1519 | 1336 |
| ff_hot_high | ff, 1.62 V, 125 C, high | 17.98 | -10.67 | 71.8 | -0.38 | 4.27 | -8.15 | 2429 | 2307 |
| ss_cold_high | ss, 1.62 V, -40 C, high | 18.55 | -12.65 | 58.6 | -0.37 | 2.92 | -7.93 | 1989 | 1987 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 18.78 | -11.78 | 61.9 | -0.39 | 2.69 | -8.18 | 2111 | 2093 |
| tt_high | tt, 1.8 V, 27 C, high | 18.64 | -12.13 | 61.7 | -0.38 | 3.48 | -8.06 | 2171 | 2094 |
| tt_low | tt, 1.8 V, 27 C, low | 17.96 | -13.41 | 49.6 | -0.48 | 3.65 | -7.64 | 1370 | 1220 |

Every block works at every crossing, and every figure meets its limit. The low-poly crossing of
fast devices at 1.62 V and 125 C is also held in CI, as the rows nf_fast_hot and s11_fast_hot on
the ff_cold corner of signoff/aitenna.toml.

The high-poly crossing of fast devices at 1.62 V and 125 C is the one that no corner can carry,
because a row's `at` cannot change the poly corner. There the input resistance is highest (high
poly lowers the constant-gm currents, so the CG transconductance, and raises R_CG), and S11 reads
-10.67 dB, 0.67 dB inside the specification's -10 dB. It read -10.43 dB before the changes that
closed the noise figure at 1 GHz, and it was run after each extracted attempt of those changes
(doc/failures.md). On the schematic core the same crossing reads -12.63 dB (`signoff sim
benches/crossings.toml ac --schematic --corner ff_hot_high`), so most of the loss is the extracted
capacitance at rfin and gcs.
