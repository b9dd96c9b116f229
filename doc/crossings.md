# Crossing corners

The five signed-off corners pair each transistor corner with one poly and MIM corner. Before the
corners count as closed, the shortest bench of each block is run once at the crossings that the
specification's ranges allow: ff at 1.62 V and 125 C with both poly corners, and each transistor
corner with the other poly corner. `make crossings` runs the ac, noise, bias_loop and startup
benches there from benches/crossings.toml, outside CI. The table below is from that run on the
schematic transistors.

| corner | process, vdd, temp, poly | gain (dB) | S11 (dB) | NF (dB) | loop gain (dB) | settling from enable (ns) | settling from ramp (ns) |
|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 125 C, low | 16.19 | -12.60 | 4.85 | -7.71 | 1261 | 1081 |
| ff_hot_high | ff, 1.62 V, 125 C, high | 17.12 | -10.15 | 4.73 | -8.15 | 2005 | 1875 |
| ss_cold_high | ss, 1.62 V, -40 C, high | 18.42 | -14.33 | 3.11 | -7.93 | 1575 | 1536 |
| ff_cold_high | ff, 1.98 V, -40 C, high | 18.60 | -13.33 | 2.87 | -8.18 | 1545 | 1574 |
| tt_high | tt, 1.8 V, 27 C, high | 18.32 | -13.20 | 3.77 | -8.06 | 1757 | 1660 |
| tt_low | tt, 1.8 V, 27 C, low | 17.55 | -17.30 | 3.89 | -7.64 | 1137 | 974 |

Every block works at every crossing. The noise figure misses 4.8 dB at ff_hot_low (4.85 dB), the
same 125 C shortfall that keeps the nf row open, and is listed with it in signoff/pending. S11 at
ff_hot_high keeps only 0.15 dB of margin, because high poly raises the CG input resistance while the
fast, hot devices add input capacitance. The extracted layout must be checked at this crossing too.
