# Design failures

Each note gives what was seen, its cause and the fix that the design now carries. The first three were seen while sizing, in a flat ngspice netlist of the core at tt with ideal bias currents and in single-device noise runs, none of which is kept in the project. The buffer note comes from the first complete `signoff run signoff/aitenna.toml`, and the last from a transient bench of the bias block alone that has since been removed.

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
