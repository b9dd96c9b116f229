# Design failures

Each note gives what was seen, its cause and the fix that the design now carries. The first three were seen while sizing, in a flat ngspice netlist of the core at tt with ideal bias currents and in single-device noise runs, none of which is kept in the project. The buffer note comes from the first complete `signoff run signoff/aitenna.toml`, the trapezoidal note from a transient bench of the bias block alone that has since been removed, the next two from the resizing for noise and match, the next three from the first extracted runs of the drawn core, the next six from the step that closed the noise figure at 1 GHz and the imbalance at both slow, hot corners, the next five from building the real-number model, the next four from drawing the bias block, and the last five from the attempts to raise IIP2 and the squarer's build.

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
The noise figure at the 125 C corners stayed above 4.8 dB after these attempts. It was closed later
by the changes in "Noise figure lost at the top of the band" below.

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

## Imbalance 0.86 dB at the low-poly, slow, hot corner

The specification takes the mismatch run at 1.62 V, slow and 125 C, which both ss_hot and
ss_hot_lowres are. At ss_hot_lowres the 30 samples read 0.57 to 0.80 dB, and mean plus three sigma
was 0.85 dB against 0.6 dB (`signoff sim signoff/aitenna.toml imbalance --samples 30`), while ss_hot
read 0.35 dB. The nominal 900 MHz balance on the schematic moved from 0.08 dB at ss_hot to 0.61 dB at
ss_hot_lowres (`signoff sim signoff/aitenna.toml ac --schematic`). Two causes were found in schematic
runs of all five corners, made with `signoff sim --schematic` in a sizing copy of the tree that is not
kept. The coupling divider of
C_C against the capacitance at gcs loses more at low MIM. With the CS replica cut from 54 to 45
mirror fingers, so that a CS unit runs the 187.5 uA of a CG unit by mirror ratio, the spread between
the two corners fell from 0.53 to 0.27 dB, and with C_C stacked as well to 0.18 dB. The two stages
had run at 188 and 225 uA a unit, so their gm/Id moved differently with the corner.

C_C is now a cap_mim_m3_2 stacked over each cap_mim_m3_1 plate, the CG and CS units run one current,
and the balance is trimmed by the load counts. Six R_CG units of 12 um against 26 R_CS units give a
step of 4 % in the load ratio. The landed schematic reads 0.00 dB at ss_hot and 0.07 dB at
ss_hot_lowres (`signoff sim signoff/aitenna.toml ac --schematic`), and mean plus three sigma is
-0.34 and +0.36 dB (`signoff run signoff/aitenna.toml`).

## Unit currents 9 % apart at equal mirror ratios

The mirror ratios set 187.5 uA in every CG and CS unit, but an operating point of the schematic
leaves at tt read 182 uA in a CG unit and 200 uA in a CS unit (an ngspice deck with device probes,
made while sizing and not kept; the margins bench now prints both currents). Both errors come from the short
channels. The CG sink units sit at about 0.23 V of Vds against 0.70 V on their diode-connected
reference MRK, and at L = 0.25 um that loses 4 % of the current. The CS replica's cascodes see only
vb_cs on their drains, 0.66 V less than the main cascodes, so their threshold is higher, nmid sits
45 mV below nx, and the main CS units carry 5 % more than the replica. The CS replica now has 42
mirror fingers instead of 45. The margins bench prints the current of a CG and of a CS unit at
every corner: their ratio is 1.00 to 1.02 at tt and at the three corners at 1.62 V, and 1.08 at
ff_cold, where the supply is 1.98 V.

## Noise figure lost at the top of the band

On the landed drawn core the noise figure at ss_hot_lowres was flat near 4.5 dB up to 500 MHz and
4.87 dB at 1 GHz. The split at 1 GHz (`make noise-budget`) gave F - 1 = 2.07: CS 0.52, sink 0.42,
R_CG 0.35, buffers 0.35, wiring 0.25, R_CS 0.08, CG 0.07. The changes were made from the largest
terms at 1 GHz that the margins allowed, sized in schematic runs of every corner and the high-poly
crossing and then run on the redrawn, extracted core. Each attempt below gives the extracted figures
of `signoff sim signoff/aitenna.toml ac noise` at every corner and of the ac bench at the crossing
(ff, 1.62 V, 125 C, high poly).

1. C_C stacked on the landed sizes, R_B halved: NF 4.81 dB at ss_hot_lowres, S11 -11.24 dB at ss_hot,
   gcs/rfin -0.53 dB at the low-MIM corners, and the balance 0.45 dB toward the CS path. The larger
   C_C shows more of the capacitance at gcs to rfin, so S11 lost 0.3 to 0.4 dB everywhere.
2. One current per unit by mirror ratio (45 CS replica fingers), the CG sink at L = 0.25 um over
   10.2 um resistors, buffer sinks at L = 0.45 um, 300 um followers at 4.8 mA, 18 cascode units and
   24 R_CS units: NF 4.51 dB, S11 -11.47 dB at ss_hot and -10.34 dB at the crossing, gcs/rfin
   -0.51 dB at ff_cold. The shorter sink channel lowers the capacitance on the degenerated node,
   the longer resistor lowers the sink's noise current, and the buffer sinks' lower transconductance
   and the wider followers lower the buffer term. The cascodes at lower density lower the Miller
   capacitance of the CS gates.
3. 34 CS units under 17 cascodes with 23 R_CS units, to take capacitance off gcs and rfin: NF
   4.55 dB, S11 -11.74 and -10.57 dB, gcs/rfin -0.49 dB. In this run the replica cascode had two
   units instead of three, because of an editing slip in the bias schematic.
4. The replica cascode at three units, and R_CG of six 12 um units against 27 R_CS units for a
   finer trim: NF 4.61 dB, S11 -11.82 and -10.66 dB, gcs/rfin -0.49 dB. Every row of
   `signoff run signoff/aitenna.toml` was met, with 35.8 mW at tt, but the unit currents were 182
   and 200 uA (see the note above).
5. The CS replica at 42 fingers, 26 R_CS units, buffers at 5.7 mA with 360 um followers: NF 4.60 dB
   at ss_hot_lowres and 4.40 dB in the row nf_fast_hot, S11 -11.81 dB at ss_hot and -10.67 dB at
   the crossing, gcs/rfin -0.485 dB at worst, 37.9 mW at tt. This is the design now.

On the schematic leaves attempts 2 to 5 read 3.97, 4.02, 4.07 and 4.08 dB at ss_hot_lowres
(`signoff sim --schematic`), so the extraction now adds about 0.5 dB where it added 0.63 dB.
Attempt 1 was not run on the schematic.

## Buffer sinks overlapping at a longer channel

With the buffer sinks at L = 0.45 um, LVS found outp and outn shorted to the substrate. The script
placed the sink units at a fixed pitch of 9.6 um, and 16 fingers at that length are 11.8 um wide, so
neighbouring units overlapped. The pitch is now computed from the finger pitch that the kit's
generator draws.

## Load row longer than the main row

With 6 R_CG and 26 R_CS units the load row is longer than the main row, and Magic and KLayout found
the C_C bottom plate within 1.2 um of the load buses on m3. The script placed C_C after the main
row's buses only. It now places C_C after the longest of the main row, the load row and the buffers.

## Stacked C_C fed through a 35 ohm strip

With the top plates stacked, the lower plates' top-plate contacts moved to one strip at their left
edge, and rfin entered that strip from a bus only as wide as itself. Magic's resistance extraction
then ran the current along the strip at the contact resistance, about 35 ohm in series with C_C
against 0.1 ohm before, and gcs/rfin read -0.51 dB at ss_hot. The rfin feed now covers the upper
half of the first plate's strip, which gives 0.1 to 0.2 ohm.

## Block runs by hand 0.3 dB off the signoff runs

The first block runs for the model were made with ngspice by hand on the header and netlist that
signoff had written, and read 18.09 dB of whole-circuit gain at 500 MHz at tt, against 18.41 dB from
the same decks inside `signoff sim`. signoff starts every ngspice run with its own .spiceinit
(SPICE_USERINIT_DIR), which sets `ngbehavior=hsa` among other settings, and the kit's expressions
evaluate differently without it. Every block run and whole-circuit run of the model now runs inside
the command bench, so both see the same settings, and no figure in the documents comes from the runs
made by hand.

## Two real poles cannot hold a path

A fit of each path from the pin to a gain and two real poles missed the AC run by 0.4 dB at 500 MHz
at tt. The path's phase falls 45 degrees by 1 GHz while its magnitude rises, which real poles cannot
give, because the bond wire and pad form a resonance with the input capacitance near 2 to 3 GHz. The
two poles of each path are now fitted as a pair with f0 and Q, which may be complex. In
`signoff run signoff/aitenna.toml` the pairs have Q 0.67 to 0.89 at the five corners, and the fit is
within 0.27 dB from 140 MHz to 1.05 GHz (`model.fit_misfit_db`).

## IM2 read from a half period

The first two-tone reader fitted the tones, IM2, IM3 and the second harmonics over the last 10 ns,
which is a whole number of periods of the even products only. The unfitted third-order products at
1350 to 1650 MHz leaked into the 100 MHz product and moved a2 by up to 0.3 % and a3 by up to 2.5 %
against a whole 20 ns period (trial runs at tt, made by hand and not kept). Every product to third order and the fourth-order products at 200, 800
and 1200 MHz are now fitted together, which brings both within 0.4 % of the 20 ns fit.

## A third-order coefficient off the real axis

At ss_hot_lowres the CS path's a3 is small and 57 degrees off the real axis (1.3 in phase, model
bench in `signoff run signoff/aitenna.toml`), because the CS stage's third-order terms nearly cancel
there. The first fit refused any coefficient more than
45 degrees off the axis, and the model bench failed at that corner. A polynomial without memory can
only hold the in-phase part, so the fit now keeps that projection at every corner and the bench
prints each coefficient's angle beside it. a2, on which the model's IIP2 rests, is still refused
beyond 45 degrees; its angles are 0.3 to 11 degrees.

## Model noise figure 0.3 dB low from one noise record

The first model bench read the model's NF at 500 MHz as 2.98 dB at tt against 3.30 dB from the
transistors' .noise run (`signoff sim signoff/aitenna.toml model --corner tt`). The output density
was averaged over four Welch bins from 400 to 600 MHz of a 2^17-step record and divided by the gain
at 500 MHz, so about 500 averages were left, and the fixed seed happened to fall 13 % low in those
bins while the whole record's variance was right. The bench now runs 2^19 steps, refers each bin from
300 to 700 MHz to the input through the fitted gain at that bin, and averages the referred density.
The two figures agree within 0.01 dB at every corner.

## Drawn bias outputs sensed on their current tracks

The first extraction of the drawn bias raised the whole circuit's power at tt to 39.33 mW, over the
39 mW that the plan keeps (`signoff sim signoff/aitenna.toml power --corner tt`). A copy of the
configuration without the bias's layout key read 37.87 mW on the same tree. In the
bias alone against its leaf (bench bias_drawn) vb_buf read 8.5 mV high, vb_casc 7.1 mV, vb_sink
4.9 mV and vg_cg 6.6 mV low. Each filter resistor and output port sat on the channel track that
carries its mirror current, 0.7 mA on nbf and 1.06 mA on vb_cs, so the output took the drop along
the track and its m4 strap. The vdd bus, 2 um of m3 fed from one end, also dropped 8.8 mV along
the mirror row. Each diode that an output copies is now sensed on a track of its own (NET.sense in
the script), which carries no current and meets the diode's own bus segment, and the vdd bus is
3 um wide on m3, m4 and m5. The outputs then read within 2.5 mV of the leaf except vg_cg (8.8 to
10.4 mV low, with the reference current), and the power is 38.11 mW at tt in the clean-clone run.

## Bias reference current 3 % low on the extraction

After that fix the drawn bias still draws 2.9 to 3.5 % less current than its leaf at tt,
ss_hot_lowres and ff_cold. A resistor-network solve of the extracted netlist gives 34.8 ohm between
the sources of MN2 and the terminal of RS, of which 33.3 ohm is one resistor at the head of RS, the
poly contacts that the extraction adds there. The other head gets the same. The kit's model of
res_high_po already holds a head resistance of its own (rhead, about 115 ohm an end at 2.85 um
width), so the extraction most likely counts the contacts twice, and RS reads about 67 ohm (3.8 %)
high. The core's load resistors carry the same term. Nothing is changed for it, because every row
is met on the extraction with it.

## A small via4 writes no cut

The first cap straps on m5 left every filter plate unconnected in LVS, although DRC passed. Magic
draws a via4 as the metal overlap around its cut, so a 0.8 um square, the size of the cut, wrote no
cut into the GDS. The straps now use 1.6 um via4 squares, painted after their metals, because metal
painted over a via replaces it.

## Narrow start-up device without a via

LVS first found the drain and source of MSP (0.42/10 um) on nets of their own. The strip via was
cut to the strip length less 0.24 um, 0.18 um for a 0.42 um strip, below the 0.26 um that a via1
needs, so Magic wrote no cut. Every strip via is now at least 0.26 um long, centred on a strip that
is shorter than the usual via.

## IIP2 attempt 1: a partial cascode costs balance before S11

The first attempt to raise IIP2 from +4.8 dBm removed cascode units from the CS stage, so that
`nx` swings and the cross term of drain current in Vgs and Vds cancels part of M_CS's own a2
("Wideband Balun-LNA With Simultaneous Output Balancing, Noise-Canceling and Distortion-Canceling",
section on the CS stage's linearity). It was judged on the schematic netlists (`signoff sim
--schematic` of the iip2, iip2_fm, ac, noise, margins and imbalance benches, runs not kept), with
the CS replica in the bias cut from 3 to 1 cascode unit to keep the unit currents within 1.2 %.

| cascode units, R_CS units | IIP2 at tt / ss_hot (dBm) | S11 at ff_hot_high | CS path loss at tt | imbalance row at ss_hot_lowres |
|---|---|---|---|---|
| 17, 26 (as built) | +4.19 / +5.08 | -12.64 dB | | -0.15 to +0.35 dB |
| 8, 25 | +6.24 / +7.47 | about -12.4 dB | 0.22 dB | +0.13 to +0.42 dB |
| 6, 24 | +7.57 / +9.25 | -12.28 dB | 0.73 dB | +0.53 to +0.74 dB, missed |
| 5, 26 | +9.96 / +11.76 | -12.22 dB | 1.14 dB | not run |

Once `nx` swings, the CS path loses gain to M_CS's output conductance, and more at the higher
current density of ss_hot_lowres than at ss_hot. No whole count of load units centres both
corners, so 6 units miss the imbalance row at ss_hot_lowres before the crossing's S11 binds, and
5 units bring IM2 down to 1.93 dB per dB near the null that M_CS nearing triode makes. Eight
units hold every row for +2.05 dB. The attempt was not kept, because attempt 3 gives far more
without the S11, IIP3 and balance that the cascode costs.

## IIP2 attempt 2: overdrive runs out of power

The second attempt raised the current density of the CS units, with the CG units following
(design review R3.4), using the power left under the 39 mW target. It was judged as attempt 1.

| CS / CG units, vb_cs mirror fingers | density | IIP2 at tt / ss_hot (dBm) | power at tt (schematic) | NF at ss_hot_lowres (schematic) | lowest margin |
|---|---|---|---|---|---|
| 34 / 8, 42 (as built) | 1 | +4.19 / +5.08 | 38.83 mW | 4.075 dB | replica feed 55.7 mV |
| 30 / 7, 48 | 1.14 | +5.10 / +5.95 | 39.17 mW | 4.094 dB | replica feed 55.7 mV |
| 26 / 6, 56 | 1.33 | +6.36 / +7.15 | 39.62 mW | 4.133 dB | CG sink 57.8 mV (ss_cold) |

The best step, +2.17 dB at both tone pairs, takes the extracted power to about 38.9 mW and the
extracted NF at ss_hot_lowres to about 4.67 dB (each the schematic change added to the extracted
figure), so it leaves no margin for anything else. It was not kept.

## IIP2 attempt 3: a squarer on the outputs, and its limits

The third attempt, which the design now carries, adds the leaf aitenna_squarer: a PMOS pair with
its gates coupled from outp and outn and both drains on ncs. The odd terms of the two devices
cancel, and their square term enters outn only, with the opposite sign to the CS stage's own a2.
Its reference is one CS finger under a half-width cascode, so its strength follows the CS stage's
current density over the corners. It adds nothing at rfin or at the CS gate, 0.1 mW, and about
30 fF on each output beyond its own coupling capacitor.

Three things limited it, each seen in `signoff sim` runs of the iip2, iip2_fm and model_iip2
benches:

- With the first two-tone levels, 12.5 and 25 mV EMF a tone, IM2 at ff_cold grew 2.34 dB per dB
  on the schematic, because the residual there is so small that the pair's fourth-order term shows
  at -26 dBm a tone. Both benches now read IIP2 at 6.25 and 12.5 mV (-38 and -32 dBm), where it
  grows 2.00 to 2.08 dB per dB at every corner. The figures do not change where the slope was
  already 2:1 (+23.7 against +23.6 dBm at tt on the schematic).
- A 96 um pair, sized on the schematic, gained only 17.5 dB at tt on the extracted core against
  19.5 dB on the schematic, and a wider pair gained less there than on the schematic. The extracted
  outputs lag the input by about twice the schematic's delay, so the square term that the pair
  makes from the outputs arrives at the 100 MHz product a few degrees late, and the residual keeps
  a quadrature part of about 0.58 /V (model bench, ss_hot). The pair is 108 um, the widest at which
  IM2 still grows 2:1 at ff_cold. A pair of 112 um on the schematic already read 1.81 dB per dB at
  ff_cold and 2.19 at ss_hot_lowres.
- The mismatch samples now spread the residual by about 0.5 /V (sigma), more than its nominal
  in-phase part at ss_hot, so the stretch row reads +19.23 dBm at its worst sample and the model's
  fit refuses 5 of the ss_hot samples, whose differential a2 lies 47 to 70 degrees off the real axis.

| | IIP2 450/550 MHz (dBm) | IIP2 FM pair (dBm) | NF, highest (dB) | S11, highest (dB) |
|---|---|---|---|---|
| before, extracted, tt | +4.76 | +4.75 | 3.55 | -13.01 |
| squarer 108 um, extracted, tt | +24.50 | +25.46 | 3.52 | -12.95 |
| squarer 108 um, extracted, worst corner | +19.88 (ss_cold) | +21.13 (ss_cold) | 4.57 (ss_hot_lowres) | -11.84 (ss_hot) |

The extracted figures come from `signoff sim` of each bench at every corner on the tree that this
note describes, before the clean-clone CI run.

## Squarer diode wider in the layout than in the sheet

When the pair was widened from 96 to 108 um by the finger width in layout/aitenna_core.tcl, LVS
found MSQR at 45 um in the layout against 40 um in the sheet, because the diode is drawn from the
same finger width. The sheet now holds 45 um, which keeps the pair at 2.4 times the diode's width
and so at the current density that the extracted runs were made with.

## Margins bench stopped on a device current inside a condition

The first squarer section of benches/margins.sp compared `{$device}[id]` inside an `if`, and
ngspice reported the vector as not available, so the run stopped and every margin row went
unmeasured. The current is now taken into a vector with `let` first and compared after, as the
other groups do.
