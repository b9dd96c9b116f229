# aitenna_bias

aitenna_bias generates every bias of the LNA from one constant-gm core. An NMOS pair with a 1:8 width ratio (MN1 and MN2, nfet_01v8 at L = 0.5 um) and a 1.74 kohm res_high_po_2p85 source resistor (RS) set about 50 uA in each side of the core at tt. A PMOS mirror (MP1, MP2) closes the loop. Its gate line pg drives every output mirror, and each output is a replica of the LNA device that it biases, so the LNA copies the replica current.

The core works in moderate inversion. Its current then grows roughly as absolute temperature, and the poly resistance adds its own spread. The whole LNA draws 28.95 mA at ss_hot_lowres against 21.20 mA at tt (function bench on the extracted core and bias, `signoff run signoff/aitenna.toml`), 1.37 times as much.

## Current mirrors

Every PMOS mirror device is built from identical pfet_01v8 fingers of 20/1 um, and the core side (MP2) has two of them. A mirror ratio is therefore a finger count, as listed below. L = 1 um keeps down the error from the different drain voltages of the branches.

The mirror XMPG that feeds the CG replica has little voltage across it at 1.62 V and 125 C, because vg_cg is then within 0.18 V of the supply. It therefore mirrors from its own diode MPL rather than from pg. MNL copies the core current into MPL, twelve 20/1 um fingers, a sixth of the current density of MP2, so XMPG's Vdsat is lower than the other mirrors'. XMPG keeps 56 mV of Vds above Vdsat at ss_hot_lowres (margins bench, row margin_replica_feed). The CG current itself is set by the sink through vb_sink.

## Outputs

| port | fingers | current at tt | replica | filter | voltage at tt (function bench) |
| --- | --- | --- | --- | --- | --- |
| vg_cg | 45 on pl | 187 uA | one CG unit on R_x (res_high_po_2p85, L = 23.98 um) | 10 kohm, 10.4 pF MIM (9 plates of 24 um) | 1.26 V |
| vb_sink | 10 | 250 uA | one sink unit (40/0.25 um) with its 10.2 um source resistor | 10 kohm, 5.2 pF MIM (4 plates of 25.5 um) | 1.03 V |
| vb_cs | 2 x 9 + 3 x 8 | 1.06 mA | 6 CS units under 3 cascode units, cascode drain on vb_cs | 3.2 pF MIM (4 plates of 20 um) | 0.70 V |
| vb_casc | 6 | 150 uA | diode (nfet_01v8_lvt 3/0.15) at about twice the cascode density, on RA, 2.3 kohm | 3.2 pF MIM (4 plates of 20 um) | 1.19 V |
| vb_buf | 2 x 14 | 0.71 mA | half a buffer-sink unit (40/0.45 um) | 10 kohm, 5.2 pF MIM (4 plates of 25.5 um) | 0.76 V |

The 10 kohm filter resistors are res_high_po_0p35 at L = 8 um. Each filter capacitor is a set of square cap_mim_m3_1 plates of at most 30 um, the largest that the kit's generator draws, with the total area of one capacitor. The CG gate must be an AC ground from 150 MHz up, so vg_cg carries the largest capacitor. The CS cell has its own 15 kohm in series with the CS gate, so vb_cs is only decoupled.

The CS replica has the CS stage's 2:1 ratio of CS units to cascode units and carries 177 uA for each replica unit, which sets 185 uA in each CS unit of the LNA, the current of a CG unit (182 uA). The replica current is from an operating point of the schematic leaves at tt, made while sizing and not kept, and the unit currents from the margins bench. The CG replica runs one CG unit at the CG stage's current a unit, so rfin follows the drop across R_x. vb_casc is the gate voltage of a diode at about twice the cascode's current density plus the drop across RA. It keeps a CS unit's Vds at least 0.20 V above its Vdsat at every corner (margins bench, row margin_cs).

Note that the LNA's CS units run 5 % above the replica current, and the 42 mirror fingers of vb_cs are set for that. The replica cascode has much less voltage across it than the LNA's cascode, so the LNA's short cascode needs less gate voltage and its CS drain sits slightly higher.

## Enable and start-up

With en low, MEP holds pg at vdd, MEN holds the core's NMOS gate ng at vss, and MEO1 to MEO5 pull every output to vss, so the block draws only leakage. With en high, the weak pull-up MSP (0.42/10 um) raises the start-up node su while ng is low, and MSI pulls pg down until the core runs. MSN then holds su near vss, so MSI is off in normal operation, and only the weak MSP current flows in the start-up branch.

The core itself starts within a fraction of a microsecond. The whole LNA settles within 1.41 to 2.49 us of an enable edge, mostly the time that R_B and C_C in the CS cell take (startup bench on the extracted core and bias, every corner, `signoff run signoff/aitenna.toml`).

## Core loop gain

The positive loop gain of the core is measured with the bias_loop bench (benches/bias_loop.py). The script copies the cell netlist, moves every gate on ng whose source is on ns (MN2, 16 fingers in the extracted cell) onto a probe node, inserts Middlebrook's voltage and current probes there, and starts the operating point from the running state. The cut is found by connection, so the same script runs on the leaf, in signoff/aitenna.toml, and on the extracted drawn cell, in signoff/aitenna_biasgen.toml. It fails if the core sits in its zero-current state. The gain is flat up to its single dominant pole on pg, which carries the gates of about 104 mirror fingers (near 15 pF by estimate). This pole lies well below the zero that the capacitance at the source of MN2 adds. The peak is therefore the low-frequency value.

| corner | leaf (dB) | drawn, extracted (dB) |
| --- | --- | --- |
| tt | -7.88 | -7.86 |
| ss_hot | -8.07 | |
| ss_hot_lowres | -7.62 | -7.60 |
| ss_cold | -7.59 | |
| ff_cold | -7.83 | -7.82 |

The leaf column comes from `signoff run signoff/aitenna.toml` (row bias_loop), the drawn one from `signoff run signoff/aitenna_biasgen.toml` (row bias_loop_drawn, at the three corners of that configuration), both in the clean-clone run of the bias layout step.

## Corner results

The bias outputs below are the averages that the function bench prints just before its tone starts, from `signoff run signoff/aitenna.toml` (bench function, every corner), with the whole LNA, core and bias extracted.

| corner | vg_cg (V) | vb_sink (V) | vb_cs (V) | vb_casc (V) | vb_buf (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.257 | 1.029 | 0.697 | 1.190 | 0.757 |
| ss_hot | 1.393 | 1.109 | 0.703 | 1.312 | 0.780 |
| ss_hot_lowres | 1.433 | 1.156 | 0.731 | 1.370 | 0.839 |
| ss_cold | 1.199 | 1.018 | 0.777 | 1.199 | 0.795 |
| ff_cold | 1.169 | 0.985 | 0.685 | 1.099 | 0.745 |

The start-up of the whole LNA, which this block sets, is judged by the startup bench on the aitenna top level.

## Layout

The bias is drawn as the cell `aitenna_biasgen` by layout/aitenna_bias.tcl (`make layout`), from the kit's device generators. Its xschem schematic xschem/aitenna_biasgen.sch holds the leaf `aitenna_bias`, so LVS compares the drawing with the leaf that the schematic rows simulate, and the leaf composition of those rows keeps its device probes. The top level, the core's own row and the model's block runs instantiate the drawn cell.

![Bias layout](aitenna_biasgen.png)

The cell is 248.6 by 170.2 um (42,308 um², signoff figure). From top to bottom you find:

- the vdd bus on m3, m4 and m5, and the pg and pl gate buses,
- the mirror row: every 20/1 um PMOS finger in one n-well, the 90 fingers on pg and the 57 on pl between dummies, then MEI1, MEP and MSP,
- the channel, one m3 track a net, which the mirror drains reach on m2 and the rows below on m4,
- a band of rows side by side, each with its own bus levels and p-tap ring: the enable and start-up switches, the constant-gm pair, the replicas and the resistors,
- the vss bus, and under it the filter plates on one vss sheet of m3, their top plates joined on m4 and strapped up to the channel on m5.

| row | order (the script prints it) | centroids |
| --- | --- | --- |
| constant-gm pair, single 10/0.5 um fingers | `DBBBBALBBBBBBBBLABBBBD` (A = MN1, B = MN2, L = MNL, D = dummy) | 10.5 for every group |
| mirror drains on pg, one letter a strip of two fingers | 45 strips of MP1, MP2, MPK, MPB, MPC and MPA, each output spread evenly | 20 and 21 for MP1 and MP2, 22 to 23 for the outputs |
| mirror drains on pl | 28 strips of MPL and MPG, then MPG's odd finger at the end | 13.3 and 14.2 |
| replicas, the core's 4/0.15 um unit | `DCCCAAACCCD` (C = CS, A = cascode), then the cascode diode, the CG unit between dummies, the sink and the buffer-sink replicas | CS and cascode units on one centre |

Each output that copies a diode (vg_cg, vb_sink and vb_buf through their filters, vb_cs and vb_casc directly) is sensed on a channel track of its own that carries no current and meets the diode's bus segment. The tracks that carry the mirror currents (1.06 mA on vb_cs, 0.7 mA on nbf) would otherwise add their drop to the output. The ports are labelled on m3 at the left edge.

The cell is extracted with resistance and capacitance (`parasitics = "rc"`), which Magic's resistance extraction gives without trouble here. The bench bias_drawn simulates the extracted cell beside its leaf in one deck, from the enable edge, and prints the difference of each output and of the supply current. It is run with `signoff sim signoff/aitenna_biasgen.toml bias_drawn --corner CORNER` and holds no row, so the signoff run leaves it out. The figures below are from that command on this tree.

| corner | supply current, drawn (uA) | against the leaf | vg_cg (mV) | vb_sink (mV) | vb_cs (mV) | vb_casc (mV) | vb_buf (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2437 | -2.9 % | -8.8 | +2.0 | -0.1 | +5.2 | +2.2 |
| ss_hot_lowres | 3448 | -3.5 % | -10.4 | +2.2 | +2.5 | +1.9 | +2.4 |
| ff_cold | 2546 | -3.1 % | -10.0 | +2.1 | -2.9 | +7.4 | +1.9 |

Nearly all of the current's difference comes from the 33 ohm that the extraction adds at each head of RS, where the kit's resistor model already holds a head resistance (doc/failures.md). vg_cg follows the CG replica's current, which is a copy of the reference.
