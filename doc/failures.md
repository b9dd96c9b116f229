# Design failures

Each note gives what was seen, its cause and the fix that the design now carries. The first three were seen while sizing, in a flat ngspice netlist of the core at tt with ideal bias currents and in single-device noise runs, none of which is kept in the project. The buffer note comes from the first complete `signoff run signoff/aitenna.toml`, the trapezoidal note from a transient bench of the bias block alone that has since been removed, the next two from the resizing for noise and match, and the last three from the first extracted runs of the drawn core.

## CG gain 2.4 dB low with the gate on a bare replica

In the first core simulation the CG path gave 8.2 dB at 500 MHz against 10.6 dB for the CS path.
The CG gate was driven only by the diode-connected replica unit, about 200 ohm, so the gate followed
the input through Cgs and the CG lost part of its transconductance. The bias block now feeds vg_cg
through 10 kohm into 10.4 pF of MIM capacitance, and the two paths agree within 0.1 dB at tt.

## Bias-line noise raised the noise figure to 6.8 dB

The same run read 6.8 dB at 500 MHz. The sink reference diode alone added 1.9 to the noise factor,
because its channel noise reached the sink gates unfiltered. Every bias output now has an RC filter
(10 kohm with 5 to 10 pF), and vb_cs reaches the CS gate through R_B.

## Sink noise far above the plan

The kit's channel noise at L = 1 um is about 2.7 times 4kT gm (the plan assumed 2/3), and it rises
with channel length, so the planned undegenerated sink added 0.76 to the noise factor at tt instead
of 0.25. The sink is now five units at L = 0.5 um, each with one 920 ohm load-type resistor in its
source. The resistor sets the noise current near 4kT/R, so the sink adds about 0.24 at tt. The
wide-swing replica could no longer define rfin with the drop across that resistor, so vg_cg now
comes from one CG unit on R_x, and rfin follows the R_x drop. The design review table lists this as
change C1.

## Planned 15 to 4 balance off by 2.4 dB

The planned CS width assumed that body effect adds 25 % to the CG transconductance. The kit gives
about 7 %, while the CG's output conductance at 0.9 V of Vds takes more than that back, so the CS path
was 2.4 dB stronger than the CG path. The unit counts stay at 15 and 4 with the 3 to 1 load, and the
balance is set by the CS replica current instead: 9 mirror fingers a CS unit against 15 for the CG
replica. The ratio was chosen from the 900 MHz imbalance at ss_hot.

## Buffer sinks in triode at 125 C

At ss_hot and ss_hot_lowres the output buffers' sinks (then 10 um at L = 0.5 um) sat 0.27 to 0.35 V
into triode, and the gain fell to 12.2 dB at ss_hot_lowres. The constant-gm bias raises the buffer
current by 1.36 times there while the follower's Vgs grows with body effect. The sinks are now four
80 um units at L = 0.25 um, and the followers are 120 um wide with their body tied to their source
(an isolated p-well in the layout). The sinks now keep 0.05 V of margin at ss_hot_lowres and more at every other corner.

## Trapezoidal integration showed a false slow current after the enable edge

With ngspice's default trapezoidal rule the bias block alone showed a slowly decaying current of
about 0.4 mA in the PMOS well junctions after the enable edge, and its settling time read 13 us. The
block's own transient check uses Gear integration, which does not show it.

## Noise figure above 4.8 dB at 125 C

The first complete circuit read 4.96 dB at ss_hot and 5.15 dB at ss_hot_lowres in the noise bench.
A .noise run with device contributions at 500 MHz (now `make noise-budget`) split F - 1 = 2.19 at
ss_hot_lowres into CS 0.96, R_CG 0.34, sink 0.34, buffers 0.33, R_CS 0.14 and CG 0.07. The CS term
is about gamma / (gm_CS Rs), and the balance ties only the products gm_CG R_CG and gm_CS R_CS, so
gm_CS can rise with R_CS lowered by the same factor. The input resistance also had to come down from
69 ohm at tt, because it reached 84 ohm at ss_hot and 96 ohm at the ff, 1.62 V, 125 C, high-poly
crossing. The attempts below were run in a sizing netlist of the leaf cells at the five corners and
both ff, 1.62 V, 125 C crossings, which is not kept in the project. The last one was then netlisted
from the schematics and checked with `signoff sim`.

1. Six CG units at the landed 1.5 mA and 30 CS units with 24 R_CS units: 4.25 and 4.44 dB at
   ss_hot and ss_hot_lowres, but the outputs were 1.5 dB apart at ss_hot, S11 was -12.3 dB at
   ss_hot, and the replica feed XMPG was 28 mV into triode at ss_hot_lowres.
2. Twelve CG units and twelve sink units at lower density, with 200 um followers: the sink and
   buffer margins rose to 80 and 60 mV, but rfin carried 2.07 pF against 1.16 pF before, and S11
   fell to -11.6 dB at ss_hot and -9.8 dB at the high-poly crossing. Each CG unit adds about 49 fF
   at rfin, each CS unit 23 fF through C_C and each sink unit 27 fF.
3. Six CG and six sink units, a fifth R_CG unit and R_CS rebalanced: 4.51 dB and -13.3 dB, with XMPG
   28 mV and the sink 9 mV short of 50 mV at ss_hot_lowres.
4. Eight CG units at 188 uA, the CG replica fed from its own low-Vdsat PMOS leg (MNL and MPL in the
   bias), and R_x raised to share the column between XMPG and the sink: 4.42 dB at ss_hot_lowres,
   S11 -13.9 dB at ss_hot, and every margin 56 mV or more. This is the design now.

The design now reads F - 1 = 1.66 at ss_hot_lowres (CS 0.60, sink 0.37, R_CG 0.33, buffers 0.24),
from `make noise-budget`.

## CG replica feed in triode at 125 C

At ss_hot_lowres vg_cg sat 0.18 V under the supply, and XMPG, the PMOS mirror that feeds the CG
replica, was 68 mV into triode (margins bench on the first sizing). Its Vdsat is set by the core
diode MP2, which every mirror shares. XMPG now mirrors from its own diode MPL, twelve 20/1 um
fingers fed with the core current by MNL, a sixth of the pg density, so its Vdsat is lower. With
eight CG units at lower density the CG's Vgs falls too, and XMPG keeps 56 mV at ss_hot_lowres.

## Extracted core 0.9 dB noisier than its schematic

The first drawn core, simulated from its resistance and capacitance extraction, read 4.04 dB of NF
at tt and 5.28 dB at ss_hot_lowres against 3.33 and 4.42 dB on the schematic (`signoff sim
signoff/aitenna.toml noise`, every corner, with 30 CS units). A .noise run with device contributions
at 500 MHz, now `make noise-budget`, showed that the devices barely moved, while the wiring added
0.22 to F - 1 at tt: gcs 0.088, ncg 0.029, ncs 0.028, vb_buf 0.023, vss 0.018 and rfin 0.012. The
supply current was also 10 % low, because the CS units and the buffer sinks returned their current
through thin vss wiring and were degenerated by it. The netlist had 46,529 wiring resistors, and a
transient took several minutes a corner.

The core was rerouted: the gcs buses run on m4 beside the row into the C_C bottom-plate sheet, an
m5 plane returns the CS and buffer-sink sources, the follower and buffer-sink gates are contacted at
both ends, and rfin enters at the C_C end. The transient and ac benches use KLU. The attempts on the
extracted noise figure at ss_hot_lowres were:

1. First drawn core with 30 CS units: 5.28 dB.
2. 36 CS units (the CS channel term was still the largest) with the rerouted core: 4.87 dB, S11
   -11.52 dB at ss_hot, supply current 2.9 % under the schematic's and 11,244 wiring resistors.
3. Units of 8 fingers of 2 um instead of 4 of 4 um, because Magic puts each finger's gate terminal in
   the middle of the channel, so a 4 um CS finger extracts as about 437 ohm and about 3.0 of the
   3.6 ohm on gcs lies inside the units: 4.96 dB and S11 -10.83 dB, because the main row grew from
   122 to 208 um and the gcs, rfin and ncg buses with it. This was dropped.

With every wiring resistor of the extracted core set to zero in a copy of the netlist, the figure at
ss_hot_lowres was 4.64 dB (first drawn core), so the extracted capacitance alone costs about 0.2 dB.
The noise figure at the 125 C corners is still above 4.8 dB and stands in signoff/pending.

## Function bench empty and slow on the extracted core

On the first extracted core the function bench ran for 8 minutes at tt and then gave no figure,
because it read ncg and ncs as nets of the top level (`v(xdut.ncg)`), and they are now inside
the core. It reads `v(xdut.xcore.ncg)` and `v(xdut.xcore.ncs)` now, which the extracted netlist
keeps under their schematic names. The run time came from the 46,529 wiring resistors and
ngspice's default sparse solver. With KLU the power bench at tt took 16 s instead of 3 min 23 s,
with the same 32.1 mW, so the ac, power, function and startup benches select KLU. The noise
benches keep the default solver, because KLU breaks .noise.

In the dropped attempt with 8-finger units, LVS first failed with ncg in two pieces. The load
row is centred on the main row, so the longer row moved the ncg load bus away from the outp
follower's gate strap. The script now extends that bus to the strap, whatever the row lengths.
