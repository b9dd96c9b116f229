# Crossing corners

The five signed-off corners pair each transistor corner with one poly and MIM corner. Before the
corners count as closed, the shortest bench of each block is run once at the crossings that the
specification's ranges allow: ff at 1.62 V and 125 C with both poly corners, and each transistor
corner with the other poly corner. `make crossings` runs the ac, noise, bias_loop and startup
benches there from benches/crossings.toml, outside CI. The table below is from that run on the
schematic transistors, with the core sized as in the datasheet.

| corner | process, vdd, temp, poly | gain (dB) | S11 (dB) | NF (dB) | loop gain (dB) | settling from enable (ns) | settling from ramp (ns) |
|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 17.31 | -15.28 | 4.26 | -7.71 | 1485 | 1308 |
| ff_hot_high | ff, 1.62 V, 125 C, high | 18.16 | -12.47 | 4.07 | -8.15 | 2382 | 2263 |
| ss_cold_high | ss, 1.62 V, -40 C, high | 19.20 | -15.16 | 2.68 | -7.93 | 1974 | 1990 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 19.10 | -14.58 | 2.49 | -8.18 | 2009 | 2035 |
| tt_high | tt, 1.8 V, 27 C, high | 19.08 | -14.73 | 3.25 | -8.06 | 2142 | 2065 |
| tt_low | tt, 1.8 V, 27 C, low | 18.30 | -16.26 | 3.47 | -7.64 | 1346 | 1197 |

Every block works at every crossing, and every figure meets its limit. The low-poly crossing of
fast devices at 1.62 V and 125 C is also held in CI, as the rows nf_fast_hot and s11_fast_hot on
the ff_cold corner of signoff/aitenna.toml.

The high-poly crossing of fast devices at 1.62 V and 125 C is the one that no corner can carry,
because a row's `at` cannot change the poly corner. There the input resistance is highest (high
poly lowers the constant-gm currents, so the CG transconductance, and raises R_CG), and S11 reads
-12.47 dB. That meets the specification's -10 dB but misses the -13 dB that the plan sets on the
schematic to leave room for extraction, so this crossing is listed in signoff/pending until it has
been run on the extracted core.
