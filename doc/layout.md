# Core layout

The core `aitenna_core` is one drawn cell that holds the CG stage with its sink, the cascoded CS stage with C_C, R_B and the padding capacitor, and both output followers with their sinks. The bias block stays a schematic. The cell is drawn by one Magic Tcl script, `layout/aitenna_core.tcl`, from the kit's device generators, with plain placement loops and hand-placed straps. Its schematic `xschem/aitenna_core.sch` instantiates the leaf schematics, so LVS compares the drawing with the same leaves that the schematic benches simulate.

![Core layout](aitenna_core.png)

## Floorplan

The transistor and resistor rows fill the left of the cell and C_C the right. From top to bottom you find:

- the upper `vss` bus, which takes the sink resistors and the guard ring of R_B,
- the CG sink, each degenerated unit below its own source resistor, with R_B to its right,
- the `vb_sink` and `rfin` buses,
- the main row of CG and CS units, with `vss`, `vg_cg` and `gcs` above it and `ncg`, `vg_cg`, `gcs` and `nx` below it,
- the cascode row with its `vb_casc` buses,
- the `ncs` and `ncg` buses, then the row of R_CG and R_CS units and the `vdd` bus,
- the two followers, each in its own deep n-well over its sink units, with the `out`, `vb_buf` and lower `vss` buses.

Every transistor strip has an m2 riser, and a via2 where the riser crosses its own bus decides the net, so every active unit of a row is the same cell. The `vss` and `ncg` buses, which carry the current of the main row, sit nearest to it. `vss` and `rfin` are doubled on m4 along the main row, and the `rfin` strap continues onto the top plates of C_C. The bottom plates of C_C form one m3 sheet that the `gcs` buses run into. `ncg` crosses the cascode row on m4 straps. Every p-tap ring is tied to an m4 `vss` spine on the left, which also carries the `vss` buses, and two more m4 spines join the upper and lower `vg_cg` and `vb_casc` buses.

Each follower keeps its body on its source, so its p-well is isolated in a deep n-well. The p-tap ring inside is tied to `out`, and the n-well ring to `vdd`.

## Ports

Every port is labelled on metal in the top cell. The extracted netlist takes each port at its label, so `rfin`, `vss` and `vdd` are labelled in the middle of their rows.

| port | layer | place |
|---|---|---|
| rfin | m4 | strap over the `rfin` bus, middle of the main row |
| vss | m4 | strap over the `vss` bus of the main row, middle of the row |
| vdd | m3 | `vdd` bus under the load row, middle of the row |
| vg_cg, vb_casc | m3 | upper buses, left of the rows |
| vb_sink | m3 | `vb_sink` bus, left end |
| vb_cs | m3 | far end of R_B |
| vb_buf, outp, outn | m3 | buffer buses, left ends |

## Matching

The CG and CS units sit in one row, with a shorted dummy at each end. Their order is a mirrored interleave, so both groups have the same centroid. Where both counts are odd, a dummy takes the middle and one neighbour swap next to it evens the first moments. The load units follow the same rule in their own row. The script prints both orders and their centroids as it runs. For the present counts they are:

| row | order (A = CG or R_CG, B = CS or R_CS, D = dummy) | centroids |
|---|---|---|
| main | `DBBABBBBABBBBABBBBABBABBBBABBBBABBBBABBD` | 19.5 and 19.5 |
| load | `DBBBABBBBBBABADBBBABBBBBABBBD` | 14.0 and 14.0 |

Every gate finger of the CG, CS and cascode units is contacted at both ends. The kit's generator alternates the contacts of fingers at L = 0.15 um, so the script asks for both and joins the heads with poly, li and m1 bars at the top and at the bottom of each unit.

## Rebuilding

The unit counts and the unit geometry are variables at the top of the script, and the row orders, buses, rings and straps follow from them. After a change of count in the leaf schematics, you change the matching line there and rebuild:

```
make netlist
make layout
signoff run signoff/aitenna_core.toml
$PYTHON_EXE doc/plot_layout.py
```

`make layout` writes `build/layout/aitenna_core.mag`, its subcells and `aitenna_core.gds`, and fails if the script stops before the GDS is written. The last command redraws the picture above from that GDS.

## Gate resistance

The kit's MOS models have no gate resistance, and Magic's extraction adds none over the channel, so it is estimated here from the drawn unit (4 fingers of W = 4 um, L = 0.15 um). With the kit's poly sheet resistance of 48.2 ohm per square, a finger measures 1285 ohm from end to end. Fed from both ends, it acts as one twelfth of that, 107 ohm. Each end adds one poly contact of 152 ohm (the kit's extraction value) and 0.73 square of poly between the channel and the contact head, 35 ohm, so the two ends in parallel add 94 ohm. A finger is therefore about 200 ohm and a unit about 50 ohm.

| device | fingers | gate resistance |
|---|---|---|
| M_CS, 30 units | 120 | 1.7 ohm |
| M_CG, 8 units | 32 | 6.3 ohm |

An earlier noise-bench run at tt, with 7 ohm added at the CS gate in a copy of the CS netlist, raised the noise figure by 0.19 dB, so the CS term here is worth about 0.05 dB. The CG gate sits on the filtered `vg_cg`, and its gate-resistance noise enters like the CG channel noise, which the two paths cancel.

## Extraction

`signoff run signoff/aitenna_core.toml` extracts the core with resistance and capacitance and simulates its one row, the differential gain from `rfin` to the loaded outputs at 500 MHz, with the bias from the schematic bias block. The table gives that run's figures beside the same bench on the core's schematic (`signoff sim signoff/aitenna_core.toml core_gain --schematic`).

| corner | schematic | extracted |
|---|---|---|
| tt | 18.72 dB | 18.03 dB |
| ss_hot_lowres | 17.74 dB | 17.08 dB |
| ff_cold | 18.37 dB | 17.71 dB |

Most of the difference is resistance. In copies of the extracted tt netlist run with the same deck, setting every wiring resistor to zero gave 18.55 dB, setting only those of `vss` to zero gave 18.33 dB, and only those of `rfin` and `gcs` 18.16 dB. The `vss` share is mostly the diffusion contacts and risers of each CS unit, which the schematic does not have. The extracted netlist holds 2093 fF and 46529 resistors of wiring, and the three-point AC deck of the row takes 23 s at tt on one thread, so benches of the whole circuit on it will run far longer than on the schematic.
