Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
specification and the plan. Their findings are below with the fix that the design carries and the
bench row or test in this project that covers each one. Rows are named as ``bench.figure`` or as the
specification row they feed, and the corners are those of ``signoff/aitenna.limits.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Constant-gm bias raises every current at 125 C with low-resistance poly, so the CG, the sink
       and both followers leave saturation at 1.62 V.
     - serious
     - CG and CS units in moderate inversion. A fifth corner, ss_hot_lowres, closes the DC budget.
     - rows gain, function and imbalance at ss_hot_lowres. The function bench prints every bias net
       and the margins bench prints the saturation margins (``margins.margin_*_v``), each held to 50 mV
       by a row, at every corner.
   * - 2
     - With nfet_01v8 the CG gate needs the whole supply at ss_cold.
     - serious
     - Unit transistor nfet_01v8_lvt.
     - rows function and gain at ss_cold, ``margins.headroom_cg_v`` at every corner.
   * - 3
     - A replica stack of two current sources in series leaves rfin undefined and can lock at zero
       current.
     - serious
     - The CG gate comes from one diode-connected CG unit on a resistor, so one element sets the
       node. See the later change C1 below, which replaced the wide-swing sink replica.
     - rows function and margin_sink_cg at every corner, ``function.dc_rfin_v``.
   * - 4
     - Body effect breaks the N scaling of the CS stage.
     - serious
     - 15 CS units against 4 CG units with a 3 to 1 load. The simulated body effect was smaller than
       planned (gmb/gm near 0.07 in single-device runs at tt, not kept) while the CG output conductance was larger, so the balance is set
       by the per-unit current of the CS replica (11 mirror fingers against 15).
     - row imbalance (30 samples at ss_hot), rows gain and nf.
   * - 5
     - The CS mirror's drain voltages differ by 0.75 V.
     - serious
     - Cascoded CS biased from a stacked replica of 6 CS units under cascode units at the CS
       stage's ratio (3 units for its 34 under 17 since R3.4).
     - row imbalance at ss_hot, rows gain at 1.62 V and 1.98 V corners.
   * - 6
     - A one-unit CS bias diode uses up the imbalance budget.
     - serious
     - Replica of 6 units, load resistor units 2.85 um wide.
     - row imbalance (30 samples at ss_hot).
   * - 7
     - Unequal output time constants imbalance the 900 MHz gain.
     - serious
     - Padding capacitor C7 at ncs, sized from the 900 MHz imbalance.
     - row imbalance, ``ac.balance_900_db``.
   * - 8
     - S11 has no margin with the input capacitance and the Rin spread.
     - serious
     - Cascoded CS, CG sized for about 50 ohm with its output resistance.
     - row s11 at every corner.
   * - 9
     - The NF budget leaves no margin at ss_hot.
     - serious
     - NF table rebuilt from simulation. The kit's channel noise is higher than planned, so the row
       stayed open at the hot corners until the changes of R3.1 to R3.4.
     - rows nf (every corner) and nf_500.
   * - 10
     - The start-up rows pass when the core never starts.
     - serious
     - The startup bench takes the enabled current from an operating point forced on, prints the
       run's whole length when the final current is more than 10 % away, and runs 16 us.
     - rows startup_enable and startup_supply, tests/test_measure_settle.py, and the planted fault
       tests/faults/startup_drain_on_gate.patch.
   * - 11
     - Buffer loss and output resistance were left out of the gain budget.
     - minor
     - Gain budget from simulation with the mixer input on each output.
     - row gain.
   * - 12
     - The bias loop budget of -6 dB is not reachable with K = 4.
     - minor
     - K = 8, core L of 0.5 um.
     - row bias_loop at every corner.
   * - 13
     - Start-up takes 4.9 time constants of R_B and C_C.
     - minor
     - R_B of about 29 kohm (first written as 25 kohm), halved to about 15 kohm when C_C doubled
       (R3.3), so R_B C_C stays near 0.3 us. Both values are from operating points of the kit's
       resistor model alone, made while sizing and not kept.
     - row startup_enable (2.33 us at ss_hot).
   * - 14
     - One netlist per cell mixes schematic and extracted rows.
     - minor
     - iip3, imbalance and baseline compose the leaf cells with wire loads (benches/leaves.spice).
     - benches iip3, imbalance and baseline.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The mixer switch in series with the output sees only the R_CG drop plus a follower's Vgs as its
       gate drive, so at -40 C it is barely on and the outputs are measured almost unloaded.
     - serious
     - The 1 pF capacitor connects to the output and the switch goes from the capacitor to vss with
       its gate at vdd, so it sees the whole supply.
     - row mixer_on of signoff/aitenna.toml (``margins.switch_overdrive_v``, at least 0.4 V) at
       every corner. With the plan's order the function bench's operating point gave 0.24 V at
       ss_cold and 0.31 V at tt, and the row fails there. With the fix the lowest is 0.84 V at ss_cold.
   * - R2.2
     - Capacitance-only extraction hides gate and wiring resistance. With one-end contacted fingers,
       M_CS has about 7 ohm of gate resistance. With that resistor added at the CS gate in a copy of
       the CS netlist, before the gcs wire-load estimate was added, the noise bench read 0.19 dB more
       at tt (3.96 dB) and 0.18 dB more at ss_hot (5.09 dB).
     - serious
     - Not built yet. The layout must contact every M_CS finger at both ends and extract resistance on
       rfin, gcs, vss and the load nets, and gain, S11 and NF are judged on that netlist.
     - signoff/pending (layout).

Review of the noise and layout step
-----------------------------------

The revised plan for closing the noise figure and drawing the core was reviewed by one reviewer who
had no part in it, from the specification, the plan and the landed netlists and runs, by hand
calculation only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Centring Rin with 1.38 times the CG current through the same R_CG takes outp to about 0.03 V
       at ss_hot_lowres, below the buffer sink's Vdsat.
     - serious
     - The CG current stays at 1.5 mA and its transconductance comes from eight units at lower
       density. R_CG gains a fifth unit, which raises ncg. The followers are 200 um wide, so their
       Vgs is lower. The buffer sinks keep 138 mV at ss_hot_lowres.
     - row margin_buffer_sink (``margins.margin_buffer_sink_v``) at every corner, on the schematic
       leaves.
   * - N2
     - Closing NF before Rin undoes itself, because the CS, R_CS and buffer terms grow as
       (1 + Rs/Rin)^2, and full centring needs about 40.7 mW.
     - serious
     - Rin and gm_CS sized as one change: 36 CS units at the landed density with R_CS of 25 units set
       from the 900 MHz imbalance at ss_hot, and Rin held near 53 ohm at tt and below 79 ohm
       everywhere. The attempts are in doc/failures.md. Power is 35.6 mW at tt, and C_C and R_B are
       unchanged, so start-up holds.
     - rows nf, s11, power, startup_enable; the noise budget of the datasheet (``make
       noise-budget``) at tt and ss_hot_lowres.
   * - N3
     - The CG column is against the supply at 125 C. vdd - vg_cg is 0.18 V, the replica feed XMPG is
       in triode and the CG sink is 40 mV past saturation at ss_hot_lowres.
     - serious
     - Eight CG units at lower density lower the CG's Vgs, the sink has six units at 250 uA over
       longer resistors, and XMPG mirrors from its own low-density diode MPL, so its Vdsat is lower.
       R_x shares the column between the sink and XMPG.
     - rows margin_sink_cg and margin_replica_feed at every corner (lowest 59 and 56 mV, at
       ss_hot_lowres).
   * - N4
     - Moving the replicas into the drawn core leaves the schematic leaves without a diode on vb_cs,
       and the gcs estimate would move the CS path by 0.09 dB.
     - serious
     - The replicas stay in aitenna_bias. aitenna_core instantiates the unchanged leaves, every leaf
       stays listed, and gcs is a port of the CS leaf, so the 115 fF estimate sits in the schematic
       composition and the top level rather than in the drawn cell.
     - rows imbalance, iip3 and nf_vs_baseline on benches/leaves.spice; LVS of aitenna_core.
   * - N5
     - The function bench's device probes fail on the extracted core, and its 20 ps step through 3 us
       of settling would take 15 to 20 minutes a corner there.
     - serious
     - Device margins moved to the margins bench on the schematic leaves. The function bench keeps
       labelled nets only and takes the 20 ps step from 2.986 us, in its tone window.
     - rows function_tt, function and mixer_on; the CI time in the README.
   * - N6
     - The budget table was stale.
     - minor
     - Budgets rewritten from the landed runs.
     - the datasheet.
   * - N7
     - A 42 to 60 ohm Rin window does not fit the 1.45 times spread.
     - minor
     - The window is the S11 target's, 32 to 79 ohm. The resistance at the pin at 150 MHz now spans
       47 ohm (ss_cold) to 66 ohm (ss_hot) over the corners and 72 ohm at the high-poly crossing, on
       the extracted core (``ac.rin_150_ohm``, ``signoff run signoff/aitenna.toml`` and ``make
       crossings``).
     - row s11 at every corner, rows nf_fast_hot and s11_fast_hot, doc/crossings.md.
   * - N8
     - The kit's models have no gate resistance and Magic's extraction adds none over the channel.
     - minor
     - Every CG and CS finger is contacted at both ends. The finger resistance is estimated from the
       drawn geometry and its effect is in the noise budget.
     - the datasheet's noise budget; doc/layout.md.

Review of the drawn core
------------------------

After the core was drawn, the landed tree was read and run: the noise bench's spectrum, a .noise
split at 950 MHz, the path gains at 500 MHz on the schematic and the extracted core, and the
imbalance bench with 30 samples at ss_hot_lowres. The revised plan was then read by one reviewer who
had no part in it, with hand calculation only. R3.1 to R3.3 and R3.11 come from the runs, R3.4 to
R3.10 from the reviewer. The figures in the last two columns are from ``signoff run
signoff/aitenna.toml`` on this tree unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The noise figure is lost at the band's top. At ss_hot_lowres the extracted NF was 4.46 to
       4.53 dB up to 500 MHz and 4.87 dB at 1.0 GHz, and the noise budget split 500 MHz only.
     - serious
     - The noise budget splits 500 MHz and 1 GHz in every form, and each change was taken from the
       1 GHz split (doc/failures.md). The figure is 4.60 dB at ss_hot_lowres.
     - row nf at every corner, row nf_fast_hot; ``make noise-budget`` at both frequencies.
   * - R3.2
     - The imbalance misses at the other poly and MIM corner of its own condition: 0.85 dB, mean
       plus three sigma of 30 samples at ss_hot_lowres, against 0.35 dB at ss_hot.
     - serious
     - The locked row runs at ss_hot and ss_hot_lowres. The balance was fixed at its causes (R3.3,
       R3.4).
     - row imbalance at both corners: -0.30 to +0.30 dB at ss_hot and -0.15 to +0.35 dB at
       ss_hot_lowres.
   * - R3.3
     - The CS coupling divider loses up to 1 dB extracted and moves with the MIM corner, and the CS
       noise is referred up by its square.
     - serious
     - A cap_mim_m3_2 plate stacked over each of the six cap_mim_m3_1 plates, about 22 pF, and R_B
       halved to L = 14 um. Two CS units fewer and cascodes at half the CS density take capacitance
       off gcs.
     - ``ac.gcs_rfin_500_db`` at every corner, -0.37 to -0.485 dB extracted; rows nf, imbalance and
       startup_enable.
   * - R3.4
     - The balance spread has a second cause. A CG unit carried 188 uA and a CS unit 225 uA, so
       their gm/Id tracked differently between the two slow, hot corners.
     - serious
     - One current per unit: the CS replica's mirror fingers are set so that a CS unit carries the
       current of a CG unit, corrected for the short-channel mirror errors (doc/failures.md). N is
       set by the unit counts (8 CG, 34 CS) and the balance by the load counts (6 R_CG units of
       12 um against 26 R_CS units). The nominal 900 MHz balance is 0.00 dB at ss_hot and 0.07 dB
       at ss_hot_lowres on the schematic (``signoff sim signoff/aitenna.toml ac --schematic``), and
       -0.25 and -0.01 dB extracted.
     - row imbalance at both corners; ``ac.balance_900_db`` at every corner;
       ``margins.unit_current_ratio`` at every corner (1.00 to 1.02, 1.08 at ff_cold).
   * - R3.5
     - A layout key on the bias leaf would put its extraction into every deck, renumber the device
       that the margins bench probes and the instance that bias_loop cuts, and run the schematic
       rows on an extracted bias.
     - serious
     - The drawn bias is the xschem cell aitenna_biasgen over the schematic leaf, drawn by
       layout/aitenna_bias.tcl. The top level, the core's row and the model's block runs use the
       drawn cell, and the leaf composition keeps the leaf with its probes. bias_loop.py cuts the
       core by connection (every gate on ng whose source is on ns), so the same script judges the
       leaf and the extracted cell.
     - rows mixer_on, margin_*, bias_loop, iip3, imbalance and nf_vs_baseline on the leaf; LVS of
       aitenna_biasgen and its row bias_loop_drawn (``signoff run signoff/aitenna_biasgen.toml``);
       tests/test_bias_loop.py.
   * - R3.6
     - A model with a linear input network and polynomials in v(rfin) reads IIP2 about 20 dB too
       high, and separate decks draw a sample's mismatch onto other devices.
     - serious
     - The model's polynomials are referred to the pin and fitted from runs of the core driven from
       the pin with both paths loaded, one ngspice run a sample (doc/model.md). The transistors'
       two-tone IIP2 of the whole circuit at tt is +4.76 dBm, and the model's +4.79 dBm in the
       model bench and +4.86 dBm in the model_iip2 bench at the nominal sample (``make iip2-check``).
     - stretch row iip2_model at 60 samples (missed; +5.44 dBm at the worst of the 59 that the
       bias layout step's clean-clone run read); ``make iip2-check``.
   * - R3.7
     - Impulse invariance gives a 3.2 GHz pole 0.87 dB of excess gain at a 10 ps step.
     - minor
     - Every section is discretised by the bilinear transform prewarped at its pole. Halving the
       step from 10 to 5 ps moves the 500 MHz gain by -8.3e-4 dB.
     - rows model_verilator and model_icarus (0.033 dB worst); tests/test_model_sim.py (the step
       halving).
   * - R3.8
     - The input-match mechanism of the revised plan contradicted its own table: the CS, R_CS and
       buffer terms scale with the magnitude of 1 + Zs Yin squared, which grows only 3 to 6 % up
       to 1 GHz.
     - minor
     - The capacitance at rfin is treated as a lever for S11, not for noise.
     - rows s11 and nf.
   * - R3.9
     - The sink's drop had no room left: XMPG kept 56 mV and vdd - vg_cg was 0.18 V at
       ss_hot_lowres.
     - minor
     - The column above rfin is unchanged. The sink's channel is shortened to L = 0.25 um, which
       lowers its Vdsat, and the freed Vds goes to longer sink resistors (10.2 um), so the sink's
       drop grows without raising rfin.
     - rows margin_sink_cg (72 mV at ss_cold) and margin_replica_feed (56 mV at ss_hot_lowres).
   * - R3.10
     - Capacitance added at rfin eats the S11 margin, about 0.2 dB per 50 fF at 1 GHz, and the
       high-poly crossing of ff, 1.62 V and 125 C read -10.43 dB.
     - minor
     - The capacitance at rfin was budgeted with each change and the crossing run after each
       extracted attempt (doc/failures.md). S11 is -11.81 dB at ss_hot and -10.67 dB at the crossing.
     - row s11 at every corner; ``make crossings`` (doc/crossings.md).
   * - R3.11
     - A model fitted on the schematic core would spend the whole 0.5 dB, because the schematic reads
       0.46 to 0.70 dB more gain than the extraction.
     - minor
     - The model's block runs use the extracted core through $SIGNOFF_NETLIST, with the bias
       schematic, as the whole-circuit rows do.
     - rows model_verilator and model_icarus (0.013 to 0.033 dB).

Later changes
-------------

These changes were made during design, after the reviews, and have not been reviewed by anyone
outside the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The undegenerated CG sink added 0.76 to the noise factor at tt, three times the budget, because
       the kit's channel noise is about 2.7 times 4kT gm at L = 1 um (flat core netlist and single-device
       noise runs at tt, made while sizing and not kept).
     - serious
     - Sink of five 40 um units at L = 0.5 um, each over one 920 ohm resistor. vg_cg comes from one
       CG unit on R_x (1.5 resistor units), so rfin follows the R_x drop, which tracks the drop across
       the sink resistors. This replaces the wide-swing replica. A wide-swing replica built from four
       diode-connected degenerated sink units was simulated with the function bench's operating
       point, and vdd - vg_cg fell to 0.085 V at ss_cold against the 0.2 V of finding 2, where R_x
       keeps 0.33 V.
     - rows nf, function and margin_sink_cg at every corner (the sink was at -0.04 V at
       ss_hot_lowres until the resizing of finding N3).
   * - C2
     - The output buffers' sinks went into triode at 125 C and the gain fell to 12.2 dB at
       ss_hot_lowres (first complete run of signoff/aitenna.toml).
     - serious
     - Sinks of four 80 um units at L = 0.25 um and 120 um followers with body tied to source.
     - row gain at ss_hot_lowres, row margin_buffer_sink at every corner.
   * - C3
     - With the CG output conductance larger than planned, 15 CS units at the CG's current density
       made outn 2.4 dB stronger than outp (flat core netlist at tt, made while sizing and not kept).
     - serious
     - The CS replica ran 9 mirror fingers a CS unit against 15 for the CG replica, so the balance
       was set by a current ratio, chosen at ss_hot. Since the resizing of finding N2 the CS units
       keep that current and the balance is set by the R_CS count against R_CG at ss_hot. Since R3.4 the
       CS units run the CG units' current and the balance is set by the load counts at both slow,
       hot corners.
     - row imbalance, ``ac.balance_*_db`` at every corner.
   * - C4
     - On the core extracted with resistance, the noise figure rose from 4.42 to 5.28 dB at
       ss_hot_lowres, the wiring adding 0.22 to F - 1 at tt, and the supply current fell 10 % through
       vss wiring in the CS and buffer-sink sources (``signoff sim`` noise and power on the first
       drawn core).
     - serious
     - Six more CS units with R_CS of 25 units, the buffer replica at half its current, and the core
       rerouted (gcs on m4 beside the row, an m5 vss plane, both-end follower gates). The noise
       figure was 4.87 dB at ss_hot_lowres, still above 4.8 dB, after three attempts. It is
       4.60 dB since the changes of R3.1 to R3.4 (doc/failures.md).
     - rows nf and power, ``make noise-budget`` on the extracted core.

Findings of the model step
--------------------------

These findings come from the runs made while the model was built, and were not reviewed by anyone
outside the design. The figures are from ``signoff run signoff/aitenna.toml`` on this tree unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Two real poles a path cannot hold the response from the pin, whose phase falls 45 degrees by
       1 GHz while its magnitude rises. They missed by 0.4 dB at 500 MHz in a trial fit at tt.
     - serious
     - Each path's two poles are fitted as a pair with f0 and Q (Q 0.67 to 0.89, complex at every
       corner), within 0.27 dB from 140 MHz to 1.05 GHz.
     - rows model_verilator and model_icarus; ``model.fit_misfit_db`` at every corner.
   * - M2
     - KLU refuses .noise and cannot be switched off within an ngspice run, while the sparse solver
       makes the transients about ten times slower, so one run cannot hold the AC, the transients
       and the noise of a sample in useful time.
     - minor
     - The model bench runs the .noise in a second deck and refuses a header with mismatch on, so it
       runs at the nominal corners only. The model_iip2 bench, which runs the samples, needs no noise
       and keeps its AC and transient in one run.
     - ``model.transistor_nf_500_db`` against ``model.model_nf_500_db`` (within 0.01 dB at every
       corner).
   * - M3
     - A 10 ns two-tone window is whole periods of the even products only, and the unfitted
       third-order products moved a2 by up to 0.3 % and a3 by up to 2.5 % (trial runs at tt, by hand).
     - minor
     - Every product to third order and the fourth-order products near the band are fitted
       together.
     - tests/test_model_fit.py (a known polynomial through a pole pair).
   * - M4
     - The CS path's a3 is 39 and 57 degrees off the real axis at ss_hot and ss_hot_lowres, so a
       polynomial without memory cannot hold it.
     - minor
     - The model keeps each coefficient's in-phase part and prints its angle. No row uses a3. An a2
       more than 45 degrees off the axis fails the fit. Its angles are 0.4 to 10 degrees at the five
       corners, and at ss_hot_lowres mismatch sample 10 the CG path's a2 lies 57.7 to 57.8 degrees
       off, so that sample is refused.
     - ``model.cs_a3_angle_deg`` and the other angles at every corner.
   * - M5
     - The model's IIP2 is +5.44 dBm at the worst of the 59 mismatch samples that the fit reads,
       against the +20 dBm of the stretch row. The CS stage's own a2 sets it (the differential a2 is
       70 to 89 % of the CS path's); the cancellation removes the CG's.
     - stretch
     - Not changed in this step. Reaching +20 dBm needs the differential a2 14.6 dB (5.4 times)
       smaller, with the CS path's a2 brought near the CG path's, for example by degenerating the CS
       units, which costs noise figure.
     - stretch row iip2_model (printed, gates nothing), and the project row iip2_model_stretch in
       signoff/pending.
   * - M6
     - ngspice run by hand on signoff's header and netlist read 0.3 dB less gain than the same deck
       inside signoff, which starts every run with its own .spiceinit (ngbehavior=hsa).
     - minor
     - Every block run of the model runs inside the command bench. No figure comes from the runs
       made by hand.
     - rows model_verilator and model_icarus.

Findings of the bias layout step
--------------------------------

R4.5 came from the review of the second-order plan, B1 to B3 from the runs of this step
(``signoff sim`` on the drawn bias and a clean-clone ``signoff run`` of every configuration).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.5
     - With the drawn bias in the top level, faults that patch only the leaf schematic no longer
       reach the startup rows, and the replica fault no longer moves the model's CS gain.
     - serious
     - Each circuit fault makes the same slip in the leaf schematic and in layout/aitenna_bias.tcl
       and builds with ``make netlist layout``.
     - the faults check of signoff/aitenna.toml (startup_enable and imbalance caught in the
       clean-clone run).
   * - B1
     - The first drawing sensed every output on the channel track that also carries its mirror
       current, and fed 2.5 mA along a 2 um vdd bus from one end. The outputs read up to 8.5 mV off
       the leaf (vb_buf) and the whole circuit drew 39.33 mW at tt.
     - serious
     - Each diode that an output copies is sensed on a track of its own that carries no current,
       and the vdd bus is 3 um wide on m3, m4 and m5. The outputs now read within 2.5 mV of the leaf
       (vg_cg within 10.4 mV) and the power is 38.11 mW at tt.
     - ``bias_drawn.error_*_mv`` (``signoff sim signoff/aitenna_biasgen.toml bias_drawn``); row
       power.
   * - B2
     - The drawn bias draws 2.9 to 3.5 % less current than the leaf at the three corners of its
       configuration. Nearly all of it is the 33 ohm that the extraction puts at each head of RS (a
       1.74 kohm resistor), where the kit's resistor model already holds a head resistance.
     - minor
     - Not changed. The LNA's rows are met with it, and it is stated in doc/bias.md.
     - ``bias_drawn.current_error_pct``; rows power, gain and nf on the extracted bias.
   * - B3
     - The kit's MIM generator draws plates of at most 30 um, so one 72 um filter capacitor cannot
       be drawn as the leaf held it, and LVS compares plate sizes.
     - minor
     - The leaf's filter capacitors are square plates of at most 30 um with the same total area
       (CFG nine of 24 um, CFK and CFB four of 25.5 um, CFC and CFA four of 20 um).
     - LVS of aitenna_biasgen.

Review of the second-order plan
-------------------------------

The plan for raising IIP2 and for the macro was reviewed by one reviewer who had no part in it,
with short runs of single devices and of the CS stage on the kit's models. R4.5 is listed with the
bias layout step above. The figures in the last two columns come from ``signoff sim`` of the named
benches on the extracted core and bias at every corner, on the tree that closed this step, and the
clean-clone ``signoff run`` printed the same rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The partial cascode buys its cross term with Miller capacitance at the CS gate, and its null
       comes from M_CS nearing triode, which moves with the corner.
     - serious
     - Tried as the first IIP2 attempt (doc/failures.md). Eight cascode units gave +2.05 dB at tt,
       six missed the imbalance row at ss_hot_lowres before S11 bound, so it was not kept.
     - rows iip2 and iip2_fm (transistor two-tone at every corner), s11, s11_fast_hot, imbalance;
       ``make crossings``.
   * - R4.2
     - Overdrive reaches 15 dB only at about twice the CS current.
     - serious
     - Tried as the second attempt with the CG density following. +2.17 dB for 0.8 mW left no
       margin in power or NF, so it was not kept.
     - rows power, nf, imbalance and the margin rows.
   * - R4.3
     - A PMOS CS in parallel needs about 1 pF more at rfin.
     - serious
     - Lever dropped. The squarer that the design carries adds nothing at rfin or at the CS gate.
     - rows s11 and s11_fast_hot.
   * - R4.4
     - Post-distortion in the followers is too weak and depends on frequency, so a memoryless model
       would show a cancellation that the circuit does not have.
     - serious
     - Every attempt was judged by transistor two-tone runs at both tone pairs. The squarer is not a
       follower term. It reads +24.50 dBm at 450/550 MHz and +25.46 dBm at the FM pair at tt, and the
       two pairs agree within 1.3 dB at every corner.
     - rows iip2 and iip2_fm at every corner; ``make iip2-check``.
   * - R4.6
     - The budget's follower and bias currents were off.
     - minor
     - Corrected in the plan.
     - ``margins.supply_ma`` at every corner.
   * - R4.7
     - The flat macro has one parasitics key.
     - minor
     - Open until the macro is drawn in the next step. Both drawn cells use "rc" today.
     - signoff/aitenna.toml (both cells "rc").
   * - R4.8
     - The model's reference would be a netlist that no row simulates once the macro exists.
     - minor
     - Open until the macro is drawn in the next step.
     - rows model_verilator and model_icarus.
   * - R4.9
     - Mismatch was named as the IIP2 floor, but the samples spread only 0.3 dB.
     - minor
     - True of the design before the squarer. With the squarer, the mismatch spread of the residual
       (sigma about 0.5 /V) is the floor of the stretch row.
     - row iip2_model at 60 samples; signoff/pending.

Findings of the IIP2 step
-------------------------

These come from the runs of this step and were not reviewed by anyone outside the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The model's fit refused a sample whose CG a2, a few tenths of 1/V, lay 58 degrees off the
       real axis, so the stretch row was not measured at all.
     - serious
     - The quadrature is judged in the differential a2 (CG less CS), on which the model's IIP2 rests.
     - tests/test_model_fit.py (known answers in both orders); row iip2_model.
   * - I2
     - With the squarer, IM2 at ff_cold grew 2.34 dB per dB at 12.5 and 25 mV EMF a tone, from the
       pair's fourth-order term.
     - serious
     - The iip2 and iip2_fm benches read at 6.25 and 12.5 mV, with the 1.8 to 2.2 slope check kept.
     - rows iip2 and iip2_fm at ff_cold (slope 2.08).
   * - I3
     - On the extracted core the squarer's residual keeps a quadrature part of about 0.58 /V, from
       the outputs' delay, and 5 ss_hot samples of the model's fit are refused for it.
     - minor
     - Stated. The stretch row stays open with its figure.
     - signoff/pending; ``model_iip2.diff_a2_angle_deg``.
   * - I4
     - The extracted outputs differ in phase by up to 8 degrees near 946 MHz, against under 1.3
       degrees on the schematic. At 900 MHz and tt, rfin to ncg lags 14.4 degrees more than on the
       schematic and rfin to ncs 7.6 degrees more (a probe deck run once, not kept), so most of it
       is the extracted ncg net, whose wiring capacitance works into R_CG (6 load units against 26
       for R_CS).
     - minor
     - Not changed. The ac bench prints ``phase_900_deg`` and ``phase_worst_deg``. With the squarer
       the worst over the band is 5.73 degrees at tt (7.96 before) and 6.96 degrees at ss_hot, still
       over the plan's 5 degrees.
     - ``ac.phase_worst_deg`` at every corner.
