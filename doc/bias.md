# aitenna_bias

aitenna_bias generates every bias of the LNA from one constant-gm core. An NMOS pair with a 1:8 width ratio (MN1 and MN2, nfet_01v8 at L = 0.5 um) and a 1.74 kohm res_high_po_2p85 source resistor (RS) set about 50 uA in each side of the core at tt. A PMOS mirror (MP1, MP2) closes the loop. Its gate line pg drives every output mirror, and each output is a replica of the LNA device that it biases, so the LNA copies the replica current.

The core works in moderate inversion. Its current then grows roughly as absolute temperature, and the poly resistance adds its own spread. The whole LNA draws 27.13 mA at ss_hot_lowres against 20.11 mA at tt (function bench on the extracted core, `signoff run signoff/aitenna.toml`), 1.35 times as much.

## Current mirrors

Every PMOS mirror device is built from identical pfet_01v8 fingers of 20/1 um, and the core side (MP2) has two of them. A mirror ratio is therefore a finger count, as listed below. L = 1 um keeps down the error from the different drain voltages of the branches.

The mirror XMPG that feeds the CG replica has little voltage across it at 1.62 V and 125 C, because vg_cg is then within 0.18 V of the supply. It therefore mirrors from its own diode MPL rather than from pg. MNL copies the core current into MPL, twelve 20/1 um fingers, a sixth of the current density of MP2, so XMPG's Vdsat is lower than the other mirrors'. XMPG keeps 56 mV of Vds above Vdsat at ss_hot_lowres (margins bench, row margin_replica_feed). The CG current itself is set by the sink through vb_sink.

## Outputs

| port | fingers | current at tt | replica | filter | voltage at tt (function bench) |
| --- | --- | --- | --- | --- | --- |
| vg_cg | 45 on pl | 187 uA | one CG unit on R_x (res_high_po_2p85, L = 23.98 um) | 10 kohm, 10.4 pF MIM | 1.27 V |
| vb_sink | 10 | 250 uA | one sink unit (40/0.25 um) with its 10.2 um source resistor | 10 kohm, 5.2 pF MIM | 1.03 V |
| vb_cs | 2 x 9 + 3 x 8 | 1.06 mA | 6 CS units under 3 cascode units, cascode drain on vb_cs | 3.2 pF MIM | 0.70 V |
| vb_casc | 6 | 150 uA | diode (nfet_01v8_lvt 3/0.15) at about twice the cascode density, on RA, 2.3 kohm | 3.2 pF MIM | 1.18 V |
| vb_buf | 2 x 14 | 0.71 mA | half a buffer-sink unit (40/0.45 um) | 10 kohm, 5.2 pF MIM | 0.76 V |

The 10 kohm filter resistors are res_high_po_0p35 at L = 8 um. The CG gate must be an AC ground from 150 MHz up, so vg_cg carries the largest capacitor. The CS cell has its own 15 kohm in series with the CS gate, so vb_cs is only decoupled.

The CS replica has the CS stage's 2:1 ratio of CS units to cascode units and carries 177 uA for each replica unit, which sets 185 uA in each CS unit of the LNA, the current of a CG unit (182 uA). The replica current is from an operating point of the schematic leaves at tt, made while sizing and not kept, and the unit currents from the margins bench. The CG replica runs one CG unit at the CG stage's current a unit, so rfin follows the drop across R_x. vb_casc is the gate voltage of a diode at about twice the cascode's current density plus the drop across RA. It keeps a CS unit's Vds at least 0.20 V above its Vdsat at every corner (margins bench, row margin_cs).

Note that the LNA's CS units run 5 % above the replica current, and the 42 mirror fingers of vb_cs are set for that. The replica cascode has much less voltage across it than the LNA's cascode, so the LNA's short cascode needs less gate voltage and its CS drain sits slightly higher.

## Enable and start-up

With en low, MEP holds pg at vdd, MEN holds the core's NMOS gate ng at vss, and MEO1 to MEO5 pull every output to vss, so the block draws only leakage. With en high, the weak pull-up MSP (0.42/10 um) raises the start-up node su while ng is low, and MSI pulls pg down until the core runs. MSN then holds su near vss, so MSI is off in normal operation, and only the weak MSP current flows in the start-up branch.

The core itself starts within a fraction of a microsecond. The whole LNA settles within 1.29 to 2.33 us of an enable edge, mostly the time that R_B and C_C in the CS cell take (startup bench on the extracted core, every corner, `signoff run signoff/aitenna.toml`).

## Core loop gain

The positive loop gain of the core is measured with the bias_loop bench (benches/bias_loop.py). The script copies the cell netlist, inserts Middlebrook's voltage and current probes at the gate of MN2 (netlisted as XMN2), and starts the operating point from the running state. It fails if the core sits in its zero-current state. The gain is flat up to its single dominant pole on pg, which carries the gates of about 104 mirror fingers (near 15 pF by estimate). This pole lies well below the zero that the capacitance at the source of MN2 adds. The peak is therefore the low-frequency value.

| corner | peak loop gain (dB) |
| --- | --- |
| tt | -7.9 |
| ss_hot | -8.1 |
| ss_hot_lowres | -7.6 |
| ss_cold | -7.6 |
| ff_cold | -7.8 |

These figures come from `signoff run signoff/aitenna.toml`, bench bias_loop, at each corner.

## Corner results

The bias outputs below are the averages that the function bench prints just before its tone starts, from `signoff run signoff/aitenna.toml` (bench function, every corner), with the whole LNA, its core extracted, as the load.

| corner | vg_cg (V) | vb_sink (V) | vb_cs (V) | vb_casc (V) | vb_buf (V) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.266 | 0.990 | 0.719 | 1.184 | 0.703 |
| ss_hot | 1.401 | 1.062 | 0.726 | 1.309 | 0.710 |
| ss_hot_lowres | 1.443 | 1.116 | 0.758 | 1.368 | 0.746 |
| ss_cold | 1.207 | 0.980 | 0.793 | 1.196 | 0.752 |
| ff_cold | 1.179 | 0.952 | 0.709 | 1.092 | 0.700 |

The start-up of the whole LNA, which this block sets, is judged by the startup bench on the aitenna top level.
