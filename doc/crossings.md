# Crossing corners

The five signed-off corners pair each transistor corner with one poly and MIM corner. Before the
corners count as closed, the shortest bench of each block is run once at the crossings that the
specification's ranges allow: ff at 1.62 V and 125 C with both poly corners, and each transistor
corner with the other poly corner. `make crossings` runs the ac, noise, bias_loop and startup
benches there from benches/crossings.toml, outside CI. The table below is from that run, with the
core extracted with resistance and capacitance and the bias block as a schematic, as in
signoff/aitenna.toml.

| corner | process, vdd, temp, poly | gain (dB) | S11 (dB) | Rin at 150 MHz (ohm) | NF (dB) | loop gain (dB) | settling from enable (ns) | settling from ramp (ns) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 16.85 | -12.12 | 58.8 | 4.68 | -7.71 | 1565 | 1394 |
| ff_hot_high | ff, 1.62 V, 125 C, high | 17.74 | -10.43 | 72.4 | 4.47 | -8.15 | 2506 | 2397 |
| ss_cold_high | ss, 1.62 V, -40 C, high | 18.55 | -12.35 | 58.5 | 3.04 | -7.93 | 2042 | 2074 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 18.74 | -11.69 | 62.2 | 2.78 | -8.18 | 2137 | 2158 |
| tt_high | tt, 1.8 V, 27 C, high | 18.61 | -11.95 | 62.0 | 3.61 | -8.06 | 2244 | 2182 |
| tt_low | tt, 1.8 V, 27 C, low | 17.81 | -13.34 | 49.8 | 3.84 | -7.64 | 1414 | 1275 |

Every block works at every crossing, and every figure meets its limit. The low-poly crossing of
fast devices at 1.62 V and 125 C is also held in CI, as the rows nf_fast_hot and s11_fast_hot on
the ff_cold corner of signoff/aitenna.toml.

The high-poly crossing of fast devices at 1.62 V and 125 C is the one that no corner can carry,
because a row's `at` cannot change the poly corner. There the input resistance is highest (high
poly lowers the constant-gm currents, so the CG transconductance, and raises R_CG), and S11 reads
-10.43 dB, within the specification's -10 dB by only 0.43 dB. On the schematic core, then with 30
CS units, the same crossing read -12.47 dB (`make crossings` before the core was drawn), so most of
the loss is the extracted capacitance at rfin and gcs. It stays listed in signoff/pending.
