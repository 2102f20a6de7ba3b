.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

=========================
BHAVI design review table
=========================

1 First review
==============

The plan was read by three independent readers, each looking for one kind
of failure, before any circuit was drawn. The table below lists each
finding with its failing case, its severity, the fix that was taken into
the plan, and the run or pending item that covers it. Severity is high
where the finding would have falsified the main figure, medium where it
would have broken a budget, and low where it touches a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - LO + RF1 (870.0 MHz) and 3 LO - RF2 (865.5 MHz) fold onto the
       3.0 MHz and 1.5 MHz IM3 lines at exactly 17 MS/s, with about
       1.3 mV at the comparator against 0.2 to 0.4 mV of IM3.
     - high
     - A 10 pF differential MIM capacitor at the quad's baseband side and
       an RC low-pass at every comparator input (poles near 33 MHz and
       200 MHz). In use
       the sample clock is never locked to the LO.
     - twotone prints alias_dbc and sampled_im3_delta_db at every corner,
       held by the rows alias_suppression and sampled_im3_agreement. A
       second pole at each comparator input was needed to meet both at
       ff_hot. The model's record runs at 17 MHz less 2.7 ppm in
       model_im3 and less 1 ppm by default.
   * - 2
     - Kickback of 2 to 4 fC lands behind the DAC's kilohms on the dither
       pair and behind the TIA's low impedance on the IF pair, so the
       threshold moves away from minus the dither by an odd amount.
     - high
     - Every comparator input sees the same source resistance, the DAC's
       own output resistance included, and the same capacitance.
     - comparator_threshold finds the clocked threshold at 16 codes with
       the IF side driven from the TIA's output impedance.
   * - 3
     - The bit drivers' on-resistance adds to each 2R leg. At 1% of 2R the
       major-carry DNL is 0.83 LSB and moves the IM3 reading by 2.3 to
       4.9 dB.
     - high
     - Each 2R leg, the terminating one included, is drawn as 2R less its
       driver's typical on-resistance, with the drivers sized for a small
       and matched on-resistance.
     - dac_static prints the major-carry DNL from all 256 levels at every
       corner, held by the row dither_major_carry_dnl. The planted fault
       narrow_leg_driver.patch, a leg driver's NMOS at the width of one
       finger, moves it to -0.24 to -0.28 LSB and with it the static
       levels that the model reads, and that row catches it.
   * - 4
     - res_high_po at 0.75% unit mismatch gives about 0.6 LSB of
       major-carry DNL, and all 15 model records must hold.
     - high
     - Unit mismatch at most 0.1% (large units), dither full scale above
       the two-tone peak.
     - model_im3 takes the DAC's 256 static levels and the clocked
       threshold table from its own block runs in five mismatch samples
       at every corner. The locked row model_im3_agreement holds the five
       records at tt within 2 dB, and the row model_im3_corners those at
       ss_cold and ff_hot.
   * - 5
     - The sampled IF repeats every 34 samples, so the 8-bit staircase
       lands on the IM3 bins and reads the 3.0 MHz product 2.6 dB low.
     - medium
     - The model's record runs at 17 MHz less 1 ppm, so the sampling
       phase slides across the IF period.
     - model_im3 runs its record at 17 MHz less 2.7 ppm and prints the
       error at comparator noise 0 and 0.3 LSB and at the .noise
       estimate, each bounded by the budget (finding 19).
   * - 6
     - At 0.6 mW the ladder settles in about 51 ns, so the dither is off
       its code at the decision.
     - medium
     - 1.2 mW for the DAC with units near 5 kohm. The DAC settles in the
       48.8 ns low phase of the sample clock.
     - dac_settling at every corner, held by the row dither_settling,
       and sampler_errors in twotone, which checks every dither level
       against the LFSR's code.
   * - 7
     - The model's 15 records and the benches add to about 127 min on
       one thread.
     - medium
     - Short model runs and the benches spread over the cores by signoff.
     - The CI log's signoff time, recorded in the README with the time
       of each model run.
   * - 8
     - The op-amp's noise gain of about 9.8 makes a first stage sized for
       bandwidth alone give a DSB noise figure near 14.7 dB.
     - low
     - TIA input pair sized for at least 8 mS per device.
     - noise prints nf_dsb_db and the op-amp's share in each LO phase.
   * - 9
     - The output common mode at vdd/3 leaves about 0.45 V per side, so
       P1dB is near -10 dBm against the -8 dBm stretch row.
     - low
     - None in this architecture. A vdd/2 output common mode over input
       current sinks is kept as a later mode.
     - compression prints p1db_dbm at every corner.

2 Second review
===============

A second reading of the plan found four further cases. Each was run on the
shortest bench that shows it, and the table below gives the result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a 1 ms supply ramp at ss_cold the TIA's PMOS input pair is off
       below about 1.04 V, the outputs rise to vdd and the inputs follow
       through Rf, so the amplifier can stay latched at the rails.
     - high
     - A start-up pull-down compares the TIA's input common mode with a
       5/12 vdd tap of the reference divider and sinks about 1 mA from each
       output until the inputs fall below it. A dead band keeps it off in
       normal operation. Without it the outputs stayed latched at 1.56 V to
       1.90 V in the startup bench.
     - startup prints settle_slow_ramp_us (1 ms ramp with inputs and
       outputs starting at vdd) and latch_recovery_us (supply up, nodes
       forced to vdd), held by the rows tia_startup_slow_ramp and
       tia_latch_recovery.
   * - 2
     - A common-mode or threshold difference between the comparator's two
       pairs moves the decision level by an odd function of the signal,
       enough to create 2.7 mV of false IM3.
     - high
     - Both input networks divide IF and dither equally, about 4:1, so
       both pairs stay linear. Each pair has its own tail.
     - comparator_threshold finds the clocked threshold at 16 codes with
       the TIA's common mode 5 mV above and below the DAC's, and the row
       comparator_dynamic_inl holds it within 0.25 LSB with five mismatch
       samples.
   * - 3
     - The host's estimate reads planned bins, which hold the lines only at
       the exact 1 ppm clock offset of the bench.
     - high
     - The host estimates both tone frequencies and phases from the record
       and evaluates the products at the derived frequencies.
     - model_im3 runs with the clock 2.7 ppm low (91.8 bins of the full
       record) and the RF tones 1.37 kHz and -2.11 kHz off their nominal
       frequencies. The host's tests read tones off the bin grid.
   * - 4
     - With gain at 18.5 dB and the supply at 1.62 V, the two-tone peak at
       -20 dBm exceeds a dither full scale of 0.8 V.
     - high
     - Dither full scale sized for 18.5 dB gain at 1.62 V with the
       comparator offset, 1.05 V differential at 1.8 V and 0.944 V at
       1.62 V. model_im3 runs a record with the gain set to 20 dB, the top
       of its range, at ss_cold (1.62 V, high resistors), held by the row
       model_im3_gain_top.
     - dac_static prints full_scale_v, held by the row dither_full_scale
       at 0.90 V or more at every corner.

3 Review of the first whole circuit
===================================

The netlists, benches and runs of the first whole circuit were read and
the cases below worked through with short block runs. Each finding is
listed with its failing case, the fix taken and the bench and row that
cover it. Figures are in the datasheet, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Three of five mismatch samples at tt had comparator offsets of 235
       to 415 mV at the IF, which with the two-tone peak at -20 dBm
       leaves the IF outside 0.95 A of the dither range, and no row
       compared the offset with the range.
     - high
     - The comparator takes plain pfet_01v8 pairs of 8 um by 1 um, wide
       triode tails with a discharge device, wide latch PMOS and
       integrating capacitors on the shared drains, so a latch offset
       reaches the IF through a pair gain well above one. The drawn
       comparator's drain straps and tap tracks couple alike to all four
       taps.
     - headroom prints headroom_margin_mv, 0.95 A less the IF two-tone
       peak at -20 dBm, the comparator's IF-referred offset and the TIA's
       output offset, held at zero or more by the row dither_headroom in
       five mismatch samples at ss_cold. comparator_dynamic_inl runs its
       five samples at tt and at ss_cold.
   * - 11
     - The TIA's bias followed vdd - Vsg and fell from 23.6 uA to
       14.9 uA at ss_cold, where the output stage could not source the
       peak load current at -20 dBm, so IIP3 from the self-test level
       extrapolated to about -5 dBm.
     - high
     - The bias is an NMOS gate-source voltage across a kit resistor with
       its own start-up, which holds the unit current within 2.3% over the
       corners. The output stage carries about 0.65 mA per side in 27 units,
       and the start-up pull-down was resized to win against it. The
       comparator's networks draw about a sixth of their former current
       (finding 12).
     - twotone prints iip3_selftest_dbm and selftest_iip3_delta_db at
       every corner, held within 1 dB by the row selftest_iip3, and the
       row iip3 is judged on the extracted core.
   * - 12
     - Both circuits of the two-tone run carried the comparator's input
       network, so sampler_iip3_loss_db compared clocked with stopped and
       read 0.00 dB, while connecting the network cost 2 to 3 dB.
     - high
     - The reference circuit has no sampler connected at all. Both
       circuits of the pair are built from the block schematics in the
       bench's own decks and run side by side with the circuit that
       signoff supplies. The network draws less current (finding 11).
     - twotone prints sampler_iip3_loss_db, IIP3 without the sampler less
       IIP3 with it clocked, on the schematic at every corner, held by
       the locked row sampler_iip3_loss. The networks were made lighter
       twice to hold it at ff_hot (design notes 4.8 and 4.15).
   * - 13
     - The folding figure was a continuous DFT of the clocked taps, so it
       counted decision-dependent kickback that has decayed by the next
       sample. The 865.5 MHz product was not measured, and the sampled
       DFT was taken at one LO-to-clock phase.
     - medium
     - The folding products are measured at the taps of a stopped
       comparator, and the sampled DFT there at 16 phases across one LO
       period, which covers the comparator's own clock edge wherever it
       falls. Each comparator input network has three RC sections, equal
       on all four inputs, which reject 870 MHz 13 to 18 dB deeper than
       two did.
     - folding runs the whole circuit with the comparator stopped and
       prints alias_sum_dbc (870.0 MHz) and alias_third_dbc (865.5 MHz),
       held at -80 dBc or lower by the rows alias_sum and alias_third,
       and sampled_im3_delta_db, the worst of 16 phases across the LO
       period, held within 0.5 dB by sampled_im3_agreement.
   * - 14
     - The DAC settled in 45.24 ns at the crossing of ff devices with
       high resistors, against 45 ns, with 0.4 ns of margin at ss_cold,
       and neither was listed.
     - medium
     - The comparator's networks put more of their capacitance ahead of
       the tap, which settles the dither faster at equal rejection of the
       folding products.
     - dac_settling at every corner, held by dither_settling, and at the
       crossings by ``make crossings``, whose table the datasheet
       records.
   * - 15
     - The extraction writes res_high_po as fixed-width subcircuits, which
       simulate 0.9 to 3.4% above the generic model and make no noise in
       .noise, writes one device for every finger, and renumbers devices,
       so the loop bench could not find its breaks.
     - medium
     - Every schematic uses the fixed-width names. The noise bench maps
       each fixed-width resistor to the generic model of the same width
       and length in its own copy of the netlist, and fails unless Rf
       shows noise. Finger counts were chosen for the two-tone run's
       time. The loop and noise benches find their devices by the nets
       they join, on a flattened copy of the schematic core or on the
       extracted core alike.
     - noise prints noisy_resistors_mapped and rf_noise_phase1_nv;
       tia_loop runs on the extracted core in both configurations; the
       README records the two-tone run's time on the extraction.
   * - 16
     - G = (2/pi) Rf / (Rin + Ron) gives 16.5 dB where the transistors give
       18.8 dB, because the port is about 74 ohm, not 225 ohm, so a model
       built on the formula misses the 0.5 dB row.
     - high
     - The model's conversion gain and port impedance come from block
       runs of the quad with its real load.
     - model_gain takes the port impedance and the quad's IF current into
       the TIA from a run of the quad driven by the LO buffer and loaded by
       the TIA and the stopped comparator, and the TIA's transimpedance
       from a current-driven AC run, and compares the model's IF over the
       source EMF with a clocked single-tone run of the whole chain at
       every corner, held by model_gain_agreement (finding 22).

4 Review of the plan for the model, the controller and the layout
==================================================================

One reader who had no part in the plan read its model, controller and
layout sections against the specification and worked the cases below with
full-length numpy records. The table gives each finding with the fix taken
and the bench and row that cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At -20 dBm each tone sits at 0.28 to 0.31 A, and the worse of two
       products read without dither subtraction has 1.0 dB of spread and
       0.6 dB of bias, so a record misses 2 dB with 5 to 11.5%
       probability.
     - high
     - The host subtracts the known dither, regenerated from the seed that
       start reloads, and reports the power mean of the two products
       against the mean tone.
     - model_im3 over its 15 records, held by model_im3_agreement and
       model_im3_corners. The
       host's tests read a synthetic dithered record with a known cubic
       term and unequal products in both orders.
   * - 18
     - The comparator network's 4:1 attenuation applied to the IF while
       the thresholds were taken at the IF input put the tone at 0.076 A
       instead of 0.31 A.
     - high
     - The model works in the plane of the IF input and applies the
       network as its shape normalised to DC.
     - model_im3 prints the model's tone over the dither's full scale
       against the transistors' (tap tone over the network's DC gain),
       held within 5% by the row model_plane.
   * - 19
     - With the clock 1 ppm low and no noise the staircase error is -0.12
       to +0.49 dB, set by tone level and phase, and noise shrinks it, so
       errors at several noise levels cannot agree with one another.
     - medium
     - The staircase is budgeted at 0.5 dB. Tone phases are a seeded
       parameter, and the noise runs are bounded rather than compared.
     - model_im3 at ss_cold prints the error at phase sets 2 to 4 and at
       comparator noise 0 and 0.3 LSB, held within 2 dB by the rows
       model_im3_phases and model_im3_noise.
   * - 20
     - A plain estimate of the bit and analog records took 39 s and
       2.2 GB, and eight at once would need about 17.6 GB.
     - medium
     - The host evaluates the lines in chunks of 2^20 samples in float32
       with the bits packed, and the noise sweep runs at one corner.
     - The README records the estimate's time and peak memory on a full
       record, and the CI time.
   * - 21
     - With CORNERS = slow fast the stock flow reads SLOW_LIB_FILES and
       FAST_LIB_FILES, which the sky130hd platform does not define, so it
       stops at read_liberty.
     - high
     - The flow's configuration sets them to the kit's
       sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95
       libraries.
     - logic_flow prints setup and hold slack at both corners, held by
       the logic_setup and logic_hold rows.

5 Review of the drawn core, the model and the controller
========================================================

Three readers read the landed design, with short runs of single benches
and a full-length synthetic record through the host estimate. The table
gives each finding with the fix taken and the bench, row or pending item
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The model's gain was the stopped chain's gain divided by the TIA's
       shape and multiplied back, so the row compared the chain with itself
       and the port impedance never entered it; models with a port of 20
       and 200 ohm printed the same gain.
     - high
     - The model composes its IF from the port impedance, the quad's IF
       current into the TIA and the TIA's transimpedance, each from a run
       of its own block loaded by the next, and the row compares IF over
       source EMF, so the port divider counts.
     - model_gain at every corner, held by model_gain_agreement, and the
       planted fault port_without_source.patch (the port divider without
       the source resistance), which that row catches.
   * - 23
     - comparator_speed and comparator_threshold simulated the comparator's
       schematic, so the decision time read 3.99 ns at ss_cold while the
       drawing takes 5.8 ns, and the model's comparator came from the
       schematic too.
     - high
     - Both benches, and the model's threshold table, integration time and
       noise, simulate the comparator's devices cut from the core's
       extraction by net name.
     - comparator_speed and comparator_threshold on the extraction, held by
       comparator_decision_time, comparator_wrong_decisions,
       comparator_dynamic_inl and comparator_systematic_offset; model_im3.
   * - 24
     - The TIA's output common mode sits 6.2 mV above the DAC's at tt and
       10.5 mV at ss_cold, while the threshold bench centred its two cases
       on zero and the model's table was taken at zero.
     - medium
     - The threshold bench measures the difference at its corner and
       sample in an operating point of the whole core and centres its two
       cases on it; the model's table is taken at it.
     - comparator_threshold prints cm_difference_mv, and
       comparator_dynamic_inl holds the INL over five samples at tt and
       ss_cold.
   * - 25
     - make crossings ran only each block's shortest bench, so the
       two-tone figures and selftest_iip3 were never run at a crossing,
       where one case read 1.3 dB outside the row.
     - medium
     - The crossings configuration runs twotone and headroom as well, with
       the whole-circuit rows.
     - make crossings, recorded in the datasheet's crossings section.
   * - 26
     - A clean-clone CI run used 340 CPU-minutes, which a 2-core machine
       could not finish inside a CI run's 120 minutes.
     - high
     - KLU for the whole-circuit transients, the extraction's parallel
       fingers merged in the benches that simulate the whole circuit,
       runs no longer than their figures need, and the headroom margin
       from the block runs that model_im3 already makes.
     - The README records CI's wall time and CPU time from one clean-clone
       run, with each bench's share.
   * - 27
     - The sampler's IIP3 loss was judged on block schematics in one 2 us
       window, and the sampler adds content near the IM3 lines that does
       not fall with the tones.
     - medium
     - The loss is measured on the extracted core with the drawn
       comparator, against the same core with the comparator's devices
       taken out. Most of it was the networks' load on the TIA's output
       stage, which a stronger stage takes out; the content near the lines
       that the clocked run added is the simulator's error on the clocked
       edges, about 0.2 dB of IIP3 at the default tolerance (design notes
       5.9 and 9.2).
     - twotone at every corner, held by sampler_iip3_loss, and a run of
       the clocked circuit at reltol 1e-4 outside CI.
   * - 28
     - The comparator's pairs were one row without dummies, the latch
       PMOS two cells 18 um apart, no guard ring, and the wiring alone gave
       +26.2 mV of systematic offset at ss_cold.
     - high
     - The comparator is redrawn to a mirrored floorplan with end and
       centre dummies, tail straps on the centreline, shielded tap tracks
       and an interdigitated latch PMOS row (design notes 4.18 to 4.20).
     - comparator_systematic_offset on the extraction without mismatch at
       every corner, and LVS of the core.
   * - 29
     - The lo_skew analysis named the final stage, while only the
       transition on which the pass gate carries the rising edge drifts
       with the corner; a larger cross-coupled pair gave 9.75 ps.
     - medium
     - A phase generator whose outputs pass through the same devices,
       drawn with the LO buffer.
     - Pending item bhavi:spec:lo_skew, whose reason names the cause; the
       LO buffer's redesign and drawing come next.
   * - 30
     - sum_p and sum_n ran as 0.4 um metal 2 bands 400 um long, about
       16 to 87 ohm between Rin, Rf, Cf and the gates, unequal between the
       sides and outside the C-only extraction.
     - medium
     - Each sum runs on a 20 um metal 5 spine with metal 4 lanes over the
       pair; the computed resistance from Rin, Rf and Cf to the gates is
       at most 1.34 ohm, equal between the sides within 0.03 ohm (design
       note 5.8).
     - tia_loop at every corner (tia_pm_differential, tia_pm_common_mode)
       and noise.
   * - 31
     - Of the schematic's 3.99 ns at ss_cold, 3.24 ns is the drains
       charging to the latch PMOS threshold, and the drawn latch wiring
       adds about 0.9 ns.
     - high
     - The redrawn floorplan shortens the latch-node and drain wiring, and
       the latch PMOS are low-Vt devices (design note 4.17).
     - comparator_speed on the extraction, held by
       comparator_decision_time.

6 Review of the plan for the drawn blocks, the LO-port sampler and CI time
==========================================================================

One reader who had no part in the plan read its sections on the drawn
blocks, the LO-port sampler and CI time against the specification and the
built design. Findings 32, 33 and 37 belong to the LO-port sampler and the
long record, which are not built yet, so they stand as pending items.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - With the LO held at vdd/3 the comparator's pairs are off at ss_cold,
       and with the LO at 1:3 it spans 2.3 times the dither range.
     - high
     - Attenuation of about 1:12, the held node at the taps' DC level, and
       the dither through a network equal to the IF comparator's.
     - Pending item lo_sampler.
   * - 33
     - At exactly 17 MHz the LO's 15th and 19th harmonics fold onto the
       second harmonic's line and read a 50.0% duty 1.0 to 1.2% off.
     - medium
     - The host flags a record whose 15th or 19th harmonic lies within a
       few bins of the second; the model's LO carries harmonics to the
       40th.
     - Pending item lo_sampler_model.
   * - 34
     - The first CI budget added wall times under load, and the DAC's
       drivers drawn at their schematic finger counts would add about
       900 MOS to every whole-circuit run.
     - medium
     - Shares from the benches' printed times, and parallel fingers merged
       in the whole-circuit benches; the DAC is drawn with few wide
       fingers when it is drawn.
     - The README's CI wall and CPU time, and pending item dither_dac_layout.
   * - 35
     - Separate leaves for quad, TIA and comparator would unlist core, which
       the locked rows name.
     - medium
     - core stays one listed cell; the comparator's benches cut its devices
       from the core's extraction by net name.
     - signoff run on both configurations.
   * - 36
     - Shorter latch tracks and resized capacitors leave about 5.3 ns at
       ss_cold, and smaller integrating capacitors undo the INL repair.
     - high
     - Latch PMOS of low threshold; the integrating capacitors stay, since
       larger ones slowed the decision without improving the worst
       sample's INL.
     - comparator_speed and comparator_threshold on the extraction.
   * - 37
     - At -20 dBm per tone the built mixer's IM3 is near -60 to -64 dBc,
       below what a 34,000,000-bit record reads.
     - high
     - A long record of 1,088,000,000 decisions chosen at start.
     - Pending item long_record.
