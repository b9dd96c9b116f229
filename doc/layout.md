# Core layout

The core `aitenna_core` is one drawn cell that holds the CG stage with its sink, the cascoded CS stage with C_C, R_B and the padding capacitor, both output followers with their sinks, and the output squarer. The bias block stays a schematic. The cell is drawn by one Magic Tcl script, `layout/aitenna_core.tcl`, from the kit's device generators, with plain placement loops and hand-placed straps. Its schematic `xschem/aitenna_core.sch` instantiates the leaf schematics, so LVS compares the drawing with the same leaves that the schematic benches simulate.

![Core layout](aitenna_core.png)

The picture shows the metal up to m4, and m5 (the `vss` plane and the upper plates of C_C) in outline only.

## Floorplan

The transistor and resistor rows fill the left of the cell, and C_C sits to their right, beyond the longest of the main row, the load row and the buffers. From top to bottom you find:

- the upper `vss` bus and the CG sink, each degenerated unit below its own source resistor,
- the `vb_sink` and `rfin` buses,
- the main row of CG and CS units, with `gcs`, `vg_cg` and `vss` above it and `gcs`, `vg_cg`, `ncg` and `nx` below it,
- the cascode row with its `vb_casc` buses and the padding capacitor,
- the `ncs` and `ncg` buses, then the row of R_CG and R_CS units and the `vdd` bus,
- the two followers, each in its own deep n-well, with the `out` bus below,
- the buffer sinks between their two `vb_buf` buses, above the lower `vss` bus.

Every transistor strip has an m2 riser, and a via2 where the riser crosses its own bus decides the net, so every active unit of a row is the same cell. Each strip is tied to its riser by a short via1 at the riser's end, because a via along the whole strip extracts as a mesh of resistors and lowers the strip's resistance by only a few percent.

The `gcs` buses lie nearest the main row, over its tap ring, and run on m4. The CS gate stubs are therefore short and run beside no source or drain riser, and the risers that cross the buses couple less to them than on m3. At the end of the row both buses step down to m3 and run into the bottom plates of C_C. The CG units reach `vg_cg` and `rfin` through m2 extensions drawn in the top cell, so no CS riser runs under `rfin`.

C_C is six stacked pairs of MIM capacitors in two rows of three, one row on each side of the `gcs` buses. Each pair is a 30 x 30 um cap_mim_m3_1 with a 30 x 30 um cap_mim_m3_2 over it. The middle plate on m4 carries `rfin`, and the outer plates on m3 and m5 carry `gcs`. The m3 plates form one sheet, and the m4 plates are joined across the gaps and fed from the `rfin` bus. Magic keeps via3 0.08 um off the upper MIM, so the top-plate contacts of the lower MIM lie in one strip along its left edge, and the upper MIM starts 0.08 um to the right of that strip. The upper MIM therefore overhangs the lower one by 0.6 um on the right. The m5 plate of each upper MIM runs out past the outer edge of its row onto a via4, m4 and via3 stack that ties it to the m3 sheet. That m4 is kept 1.34 um off the upper MIM, as Magic requires for m4 of another net. The `rfin` feed covers the upper half of the first plate's contact strip, because Magic's resistance extraction carries the current along the strip at the contact's resistance and gave 35 ohm in series with C_C from a feed only as wide as the bus. R_B (L = 14 um) stands along the right edge of C_C, from the sheet up to `vb_cs`.

Every gate finger of the CG, CS, cascode, follower and buffer-sink units is contacted at both ends, and the CG sink at one end. The kit's generator alternates the contacts of fingers at L = 0.15 um, so the script asks for both and joins the heads with poly, li and m1 bars. The m1 bar spreads the gate current along the unit, so one to three stubs a bar feed it. A CS or CG unit has one stub on each bar, the bottom one at the end strip, beside a single drain riser. The follower gate buses lie over the follower's own rings, and the `ncg` and `ncs` straps on m4 join the buses above and below each follower.

The squarer fills the space below C_C, to the right of the load row and the followers, so the cell
keeps its size. Its pair (MSQP as A, MSQN as B, six units of four 4.5 um fingers each) stands in one
n-well row in the order `DBABABAABABABD`, whose two centroids coincide, with the diode MSQR at the
right end of the same ring. Its two coupling capacitors sit side by side below the row, each a
stacked pair drawn as C_C is, with the middle m4 plate on the output and the outer plates on the
gate node, and the outn one mirrored. The two 25 um bias resistors stand as mirrored copies to their
right, and MSQK over MSQI in a p-tap ring of their own near the right edge. The output routes to the
capacitors run along the two edges of the `vdd` bus, 1.2 um apart, because KLayout's deck counts each
route as part of its MIM's bottom plate. The outp route is about 12 um longer than the outn one, as
the outp follower lies further away, and carries about 7 fF more. The squarer adds about 30 fF of
load on each output and 52 fF on `ncs`, besides the 149 fF of fringe that lies across each coupling
capacitor. MSQI's source reaches `vss` through an m2 strap about 90 um long and 1.2 um wide along
the bottom edge, roughly 10 to 12 ohm by hand estimate, which lowers the squarer's bias by about 1 %.
That estimate has not been checked by a simulation of its own, and the extracted rows carry it.

## Supplies and substrate

A `vss` plane on m5 covers the left of the cell from the main-row `vss` bus down to the buffer sinks. It is tied every 12 um to the `vss` bus of the main row and to the lower `vss` bus by via3 and via4 stacks. It is open over the `gcs` buses, with bridges every 20 um, and over the m4 straps of `ncg` and of the follower gates. The CS sources and the buffer sinks, which carry most of the current and have no degeneration, therefore both reach the `vss` port through a few tenths of an ohm. An m4 spine on the left ties the three `vss` buses and the tap ring of every row.

Each row has one p-tap ring with m1 over it. The tap is contacted by single cuts, each with its own li pad, every 3 um, and the body rings of the followers every 1 um. A continuous contact row with an li strip extracts as a dense mesh of resistors, which made up most of the netlist before. The load, sink and R_B resistors have no guard ring of their own.

Each follower keeps its body on its source, so its p-well is isolated in a deep n-well. The p-tap ring inside is tied to `out`, and the n-tap ring of the deep n-well to `vdd`.

## Ports

Every port is labelled on metal in the top cell. The extracted netlist takes each port at its label.

| port | layer | place |
|---|---|---|
| rfin | m4 | right end of the `rfin` bus, where it meets C_C |
| vss | m5 | plane, above the middle of the `vdd` bus |
| vdd | m3 | `vdd` bus under the load row, middle of the row |
| vg_cg, vb_casc | m3 | upper buses, left of the rows |
| vb_sink | m3 | `vb_sink` bus, left end |
| vb_cs | m3 | upper end of R_B |
| vb_buf | m3 | upper `vb_buf` bus, between the two buffers |
| outp, outn | m3 | `out` bus, under each follower |

## Matching

The CG and CS units sit in one row, with a shorted dummy at each end. Their order is a mirrored interleave, so both groups have the same centroid. Where both counts are odd, a dummy takes the middle and one neighbour swap next to it evens the first moments. The load units follow the same rule in their own row. The script prints both orders and their centroids as it runs. For the present counts they are:

| row | order (A = CG or R_CG, B = CS or R_CS, D = dummy) | centroids |
|---|---|---|
| main | `DBBBABBBBABBBBABBBBABBBBABBBBABBBBABBBBABBBD` | 21.5 and 21.5 |
| load | `DBBBABBBBABBBBABBBBABBBBABBBBABBBD` | 16.5 and 16.5 |

## Rebuilding

The unit counts and the unit geometry are variables at the top of the script, and the row orders, buses, rings, plane and straps follow from them. After a change of count in the leaf schematics, you change the matching line there and rebuild:

```
make netlist
make layout
signoff run signoff/aitenna_core.toml
$PYTHON_EXE doc/plot_layout.py
```

`make layout` writes `build/layout/aitenna_core.mag`, its subcells and `aitenna_core.gds`, and fails if the script stops before the GDS is written. The last command redraws the picture above from that GDS.

## Gate and contact resistance

The kit's MOS models have no gate resistance, and the leaf schematics carry none. Magic's extraction places the gate of each finger at the middle of its channel and adds the poly from there to each contact, the poly contact (152 ohm a cut) and the li and m1 above it. A CS finger (W = 4 um, L = 0.15 um) contacted at both ends extracts as 437 ohm, measured on one unit drawn alone, where a distributed line fed from both ends gives about 200 ohm. The extracted CS gate is therefore about twice the physical one. The source and drain strips likewise carry the diffusion contact (185 ohm a cut) and the via stack to their bus, so one CS finger sees about 29 ohm from its source to the `vss` bus.

The table gives the resistance of each net between the points named, with equal current drawn at every terminal, in the netlist extracted by `signoff run signoff/aitenna_core.toml --only drc,lvs,pex`. It was read on the core as drawn before the present sizes (36 CS units, 40-finger followers, C_C of one MIM layer) and has not been read again since. Most of each figure lies inside the units.

| net | from | to | resistance |
|---|---|---|---|
| gcs | C_C bottom plates | 144 CS gates | 3.6 ohm |
| ncg | R_CG units | 40 follower gates | 16.9 ohm |
| vb_buf | port | 128 buffer-sink gates | 3.4 ohm |
| vss | port | 144 CS sources | 0.34 ohm |
| vss | port | 128 buffer-sink sources | 0.42 ohm |
| rfin | port | 32 CG sources | 2.1 ohm |

## Extraction

`signoff run signoff/aitenna_core.toml` extracts the core with resistance and capacitance and simulates its one row, the differential gain from `rfin` to the loaded outputs at 500 MHz, with the bias from the drawn bias cell aitenna_biasgen, extracted the same way. The table gives the figures of `signoff run signoff/aitenna_core.toml` in the clean-clone CI run of this tree beside the same bench on the schematic (`signoff sim signoff/aitenna_core.toml core_gain --schematic`), run at each corner on this tree.

| corner | schematic | extracted |
|---|---|---|
| tt | 18.70 dB | 18.21 dB |
| ss_hot_lowres | 17.95 dB | 17.44 dB |
| ff_cold | 18.41 dB | 17.92 dB |

Most of the difference is resistance. On the core as drawn before the present sizes, in copies of the extracted tt netlist run with the same deck, setting every wiring resistor to zero gave 18.66 dB against 18.13 dB, setting only those of `vss` to zero gave 18.39 dB, and only those of `rfin` and `gcs` 18.30 dB. That comparison has not been run on the present core. Its extracted netlist holds 3341 fF of wiring (CI run of this tree).
