.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
BHAVI design notes
==================

Each note records a failure met while the blocks were designed, its cause
and the fix. Figures are from schematic runs of the block's own bench at
the corner named.

1 LO buffer
===========

1.1 Duty cycle at ss_cold
   The first chain, with PMOS devices 2.25 times the NMOS width, gave a
   duty cycle of 52.8% at ss_cold, because the plain pfet_01v8 has little
   overdrive at 1.62 V and -40 C. The PMOS devices were widened to 2.8
   times the NMOS, which gives 51.4% at ss_cold and 50.2% at tt.

1.2 Skew between the phases at ss_cold
   The pass gate that stands for one inverter in the negative phase is
   slower than that inverter at ss_cold, so the phases were 41 ps apart.
   Three attempts were made. A cross-coupled pair between the
   second-stage outputs at a third of their drive and a wider NMOS in the
   pass gate brought it to 19 ps (a second pair at the first stage made
   the duty cycle worse, 54.7% at tt, and was removed). Widening the pass
   gate's PMOS to 30 um brought it to 10.6 ps at ss_cold, 3.7 ps at tt
   and 8.0 ps at ff_hot. A cross-coupled pair at the outputs, a quarter of
   the final drivers, left ss_cold at 11.1 ps and raised the power at tt
   to 2.19 mW, so it was removed. On both transitions each phase's last
   two stages hold one PMOS and one NMOS edge, so the final stage's P/N
   ratio cancels to first order. Only the transition on which the pass
   gate carries the rising edge drifts with the corner (ss_cold -3 and
   +11 ps, ff_hot 0 and -9 ps, signed), so the remaining skew comes from
   the pass gate against the inverter it stands for. The row lo_skew stays
   open at 10.6 ps until a phase generator whose two outputs pass through
   the same devices replaces the pass gate.

2 Dither DAC
============

2.1 Unit resistor area
   A unit of 1,300 um2 needs a res_high_po width that the kit does not
   offer, and parallel segments add enough poly capacitance that the
   ss_cold settling reached 45.7 ns. Single units of 5.73 um by 89.2 um
   (513 um2) reach 0.096% mismatch with the kit's own coefficient and
   were kept.

2.2 Settling margin at ss_cold
   The first sizing settled in 44.6 ns at ss_cold into the comparator's
   network. Larger bit buffers (driver delay 0.59 ns to 0.37 ns) and a
   narrower output resistor bring it to 42.3 ns with the real comparator.

2.3 Final value of a settling step
   Taking the final value from the end of each clock period read the
   settling time about 0.45 ns short. The final values now come from a DC
   sweep of the same loaded network.

2.4 Settling at the fast-process, high-resistor crossing
   With ff devices at 1.62 V and 85 C and resistors and capacitors high,
   the worst step settled in 47.8 ns against 45 ns, mostly in the
   comparator's input network. With the lighter networks of note 4.8 the
   tap pole was raised and the middle capacitor enlarged at equal
   rejection of the 870 MHz product, so the crossing settles in 41.2 ns
   and ss_cold in 38.4 ns.

3 Whole circuit
===============

3.1 First decision after reset
   The first whole-circuit run took its first decision 3 ns after the
   reset had loaded the first dither code, so the DAC had not settled and
   the line fit of the dither levels failed for 33 of 36 decisions. The
   sample clock now starts after a whole low phase, as every later code
   has.

3.2 Sampled IM3 over 33 points
   The 34-point DFT at the clock edges dropped the last edge of the
   window, because that decision is read after the end of the run. The
   33-point record was not coherent and the sampled IM3 read 41 dB high.
   The edges of the window are now collected before the decision read,
   and a count other than 34 is an error.

3.3 Time step of the two-tone run
   With the largest step at 40 ps the IIP3 at tt read 7.14 dBm, against
   7.44 dBm at 20 ps and 7.49 dBm at 10 ps. The run keeps 20 ps, which
   takes 17.5 min on one thread against 24.3 min at 10 ps.

3.4 Redirection in ngspice expressions
   The start-up and noise decks compared two measures with ``>`` inside
   ``let``, which ngspice takes as output redirection, so each run wrote a
   stray file and the comparison was lost. Both decks use ``gt`` now.

4 Comparator
============

4.1 Decisions at small inputs
   With 100 ps steps and the default tolerance, decisions came out wrong
   even at 12 mV on the gates. The threshold bench runs at reltol 1e-5,
   checked against 5 ps runs, and the speed bench at a 10 ps step.

4.2 Memory of the previous decision
   With one inverter between the StrongARM and a NAND latch, the held bit
   loaded the two latch nodes unequally and the threshold depended on the
   previous decision by 3.6 mV at ff_hot. Two inverters per side and a NOR
   latch bring it under 0.01 mV.

4.3 Shared tail
   One tail for both pairs turned a common-mode difference between IF and
   dither into a gain shift of 0.31 LSB at tt. Each pair has its own tail,
   which gives 0.11 LSB.

4.4 Threshold search out of range
   The threshold bench's range check could never fire, because a search
   moves at most 1.88 steps and the check asked for 1.9. A threshold beyond
   the search range was recorded at the range's end. The check now follows
   the reach of the search, and an out-of-range search is repeated from its
   end point with the wide step, at most twice, before the run is voided.

4.5 Threshold linearity with mismatch
   With five fixed-seed mismatch samples at tt, the dynamic INL is 0.12 to
   1.21 LSB against 0.25 LSB, with offsets of -124 mV to +101 mV referred to
   the IF. Offsets injected one device at a time showed the cause. A latch
   PMOS offset of 30 mV appears as 286 mV at the IF and bows the threshold,
   because the pairs run at a large overdrive and their gain before the
   latch falls at the dither extremes. The low-Vt PMOS of the pairs has a
   mismatch constant of 10.9 mV um, against 5.9 mV um for the regular PMOS.
   A second sizing with regular PMOS pairs of 8 um by 0.5 um and latch
   devices of 4 um cut the offsets to about 25 mV in two partial runs, but
   left steps of 2 to 5 mV in the threshold and a slope difference between
   the two common-mode cases that is not explained yet, so it was not
   taken. After the middle capacitors of note 4.6 were added, the mismatch draws
   changed with the instance list. In the CI run two samples give 0.40 and
   0.80 LSB and the other three have offsets of 235 to 415 mV at the IF,
   beyond the threshold search, so the offset itself is out of the
   dither's margin. The row comparator_dynamic_inl stays open.

4.6 Folding product at ff_hot
   With one RC pole at each comparator input, the 870.0 MHz product at the
   IF input was -78.0 dBc at ff_hot, where the pole moves to 43 MHz, and
   the sampled IM3 read 1.47 dB high. Each series resistor is now split
   with 0.3 pF at its middle, equal on all four inputs. At ff_hot the
   product falls to -86.7 dBc and the sampled IM3 agrees within 0.16 dB.
   The dither settles in 44.6 ns at ss_cold, against 42.3 ns before and
   45 ns allowed.

4.7 Offset of the untrimmed comparator
   The third sizing takes the offset at its cause. The pairs are plain
   pfet_01v8 of 8 um by 1 um, which fit because the 4:1 input networks
   put their gates near 0.15 V, so even at ss_cold the tail has about
   0.3 V. The tails are wide triode switches, which keeps the pairs at
   about 1 V of overdrive and linear over the whole dither. Their gain
   before the latch is then only about 1.7, so the latch PMOS are 32 um
   wide at minimum length. At 0.5 um length they regenerated in 6.5 ns at
   ss_cold, against 5 ns allowed. An NMOS on each tail discharges it while
   the clock is low. Tails limited to a small current gave the pairs only
   0.17 V of overdrive, and they saturated over the dither (INL 2.4 to
   3.2 LSB in a reduced bench). With this sizing a 10 mV offset on one
   latch PMOS moves the IF threshold by 23 mV, against 286 mV for 30 mV
   before. The offsets of the five mismatch samples fall to -29 mV to
   +40 mV (28 mV one sigma) and their INL to 0.04 to 0.40 LSB. The fifth
   sample keeps a bow of about 0.4 LSB, which halves with ideal resistors
   in the input networks, and its mechanism is not found yet. In the
   whole-circuit run the larger pairs' kickback, which depends on each
   decision, spreads over the spectrum at the IF taps, and the 870 MHz bin
   read -81.4 dBc at tt and -78.5 dBc at ff_hot (its neighbours -77 to
   -91 dBc), which fails alias_suppression. This sizing was therefore taken
   out again, and the comparator kept its first sizing, with the input
   networks of note 4.6, until the kickback of a larger pair was reduced.
   The folding figure is now taken at the taps of a stopped comparator
   (note 7.2), where decision-dependent kickback does not count, and this
   sizing is back, with the changes of notes 4.9 and 4.10.

4.8 Lighter input networks
   The 8 kohm networks drew 56 uA from each TIA output at tt, which cost
   IIP3 at ss_cold. The series resistance was raised to 24 kohm and the
   shunt to 8.1 kohm, with the capacitance built from equal 7.7 um MIM
   units, so the networks draw 18.7 uA and reject 870.0 MHz and 865.5 MHz
   at least as deeply as before at every corner.

4.9 Threshold bow from the latch offset
   The sizing of note 4.7 with these networks gave an even-order bow of
   up to 0.33 LSB at tt and 0.27 LSB at ss_cold. A 10 mV shift on one
   latch PMOS raised the ss_cold INL from 0.13 to 0.27 LSB to 0.26 to
   0.58 LSB, while a 0.8% tap capacitor mismatch barely moved it.
   Low-threshold pairs gave 0.27 LSB with offsets up to 59 mV, and one
   tail per input device gave 0.39 LSB. The latch's offset current acts
   through the pairs' gain, which falls at the ends of the dither, so
   43 fF integrating capacitors on the shared drains raise that gain
   ahead of the latch. The INL is then at most 0.14 LSB in five mismatch
   samples and the decision takes 4.11 ns at ss_cold; 100 fF gave 5.5 ns.

4.10 Clock coupling in the drawn comparator
   The inverse clock ran beside only one latch track, so its edge reached
   latch_inn through 1.24 fF against 0.55 fF on latch_inp. The extracted
   comparator had +47.5 mV of offset and 0.83 LSB of INL without
   mismatch. Equal latch tracks between vss shields, with the clock moved
   away, bring it to -14.8 mV and 0.30 LSB.

4.11 Drain coupling into the taps
   In the first drawing the drain_inp strap lay over seven pair gates and
   the drain_inn strap over five, and the tap tracks passed over the
   latch PMOS whose sources are drain_inp only. The drains' common rise
   therefore reached tap_inn 20% harder than tap_inp, which gave -14.8 mV
   of offset on the extraction at ss_cold. Both straps now cover all eight
   fingers and all four tap tracks cross both latch PMOS, which gives
   +7.9 mV and 0.074 LSB of threshold INL without mismatch.

4.12 Drain wiring load
   About 19 fF of drawn wiring on each drain added to the 43 fF
   integrating capacitors and slowed the extracted decision at 1 mV to
   5.92 ns at ss_cold. The capacitors are now 3.3 um squares (24 fF), so
   the drains carry about 43 fF in all, and the extracted decision takes
   5.40 ns to 5.50 ns. The schematic takes 3.68 ns.

4.13 Latch tracks side by side
   The two latch tracks lay 1 um apart and coupled through 3.6 fF, which
   their opposite swings in regeneration double. A vss shield between
   them brings it to 1.7 fF, but the decision time did not improve
   measurably, so the remaining 0.5 ns lies elsewhere (the latch PMOS's
   own metal1 columns, 5.7 fF from drain to latch node, and the 33 um
   latch tracks are the next candidates).

4.14 Three-section input networks
   Two RC sections left the 870 MHz product only 35.0 dB under the tone at
   the taps at ff_hot, so it moved the sampled IM3 line by up to 1.27 dB
   over the LO-to-clock phase. Three sections with their MIM units split
   3, 2 and 2 reject it 12.8 to 17.5 dB deeper at every corner, and the
   dither settles faster. The MIM generator leaves a metal4 stub 1.0 um
   beyond each end plate of a group, so groups at the unit pitch would
   have shorted neighbouring nodes; the groups stand 1.2 um further apart
   than the units within a group.

4.15 Input networks at half the load
   The networks' current through the TIA's output stage cost 0.64 dB of
   IIP3 at ff_hot (12.67 dBm without a sampler, 12.10 dBm with the
   comparator stopped, 12.03 dBm clocked). The stage's distortion grows
   with the cube of its output current, and the networks added about 3.7%
   to it. Doubling every network resistor gave 12.36 dBm stopped. The
   series sections are now 12.0, 18.0 and 18.0 kohm (9.0 kohm on chip on
   the dither side) with a 16.2 kohm shunt, and the MIM units are 5.45 um
   squares, so the poles and the 4:1 division stay. On the schematic at
   ss_cold the dither settles in 38.7 ns, the decision takes 3.99 ns and
   two mismatch samples give 0.15 to 0.16 LSB of INL.

4.16 Kickback on the lighter taps
   The StrongARM couples the same charge into the taps as before, but each
   tap now holds less capacitance, so the extracted offset at ss_cold rose
   from +7.9 mV to +26.4 mV and the extracted decision at 1 mV from
   5.50 ns to 5.76 ns, against 3.99 ns on the schematic. The largest
   asymmetries are tail_dither to tap_inn (0.50 fF against 0.056 fF to
   tap_inp) and tail_if to tap_inn (0.73 fF against 0.58 fF to tap_inp).
   Not repaired yet; the offset is within the headroom row's budget.

4.17 Decision time against the latch threshold
   The drains must charge to about the latch PMOS threshold before the
   latch acts, which was 3.24 ns of the schematic's 3.99 ns at ss_cold
   and 5.9 ns on the drawing. The latch PMOS are now low-Vt devices of
   32 um by 0.35 um, the kit's shortest, which took the schematic to
   2.90 ns. Integrating capacitors of 4.0 um and 4.5 um squares gave
   3.13 ns and 3.31 ns without improving the INL of the worst mismatch
   sample, so the 3.3 um squares stay (note 4.9).

4.18 Wiring offset of the redrawn comparator
   The comparator is drawn to a mirrored floorplan: pairs in two rows,
   A C D B over B D C A with end dummies, tails at both row ends with
   their straps on the centreline, tap tracks in pairs between vss
   shields, the latch PMOS as one interdigitated row with dummies, the
   latch NMOS under them, the first inverters beside the latch nodes and
   the logic in a well of its own. Scratch runs of the cut comparator
   without mismatch followed the offset as the wiring was balanced. Equal
   distances of both taps' tracks from the rows gave +13.4 mV at
   ss_cold, because tap_inp was the nearer net everywhere. Turning the
   lower tracks over and ordering the latch straps symmetrically gave
   +23.4 mV at tt and +12.0 mV at ss_cold. Extending the tap tracks past
   the drain columns left +13.0 mV at tt, where the inverse clock reached
   latch_inn through 0.549 fF against 0.442 fF to latch_inp (worth 8 mV).
   With the inverse clock brought in along the centreline, its column ran
   beside the tap_dn join and gave -17.7 mV at tt through 0.96 fF. A vss
   shield between the joins and the clock column leaves about 2 mV.

4.19 Unequal tails of the two pairs
   In the A C D B rows the IF tail had four source columns and the dither
   tail two, and the IF tail carried 3.1 fF more wiring, so the two pairs'
   gains differed by 2.7% and the threshold bowed at the ends of the
   dither. Two of five mismatch samples at ss_cold read 0.262 and
   0.276 LSB. A centre dummy with its gate at vdd now splits the dither
   pair's shared source column, so each tail has four, and the worst
   sample reads 0.179 LSB.

4.20 What the redrawn comparator leaves open
   The latch NMOS pair is mirrored but neither interdigitated nor given
   dummies. The first inverters sit inside the StrongARM's ring beside the
   latch nodes, while the drivers, the NOR latch and the clock buffer have
   a well and rings of their own. In the networks' metal 3 risers tap_dp
   couples to tap_inn through 2.8 fF against 0.9 fF from tap_dn to
   tap_inp, which moves no offset but is worth evening out.

5 TIA repairs
=============

5.1 Bias start-up at ss_cold
   The bias is now an NMOS gate-source voltage across a 22.5 kohm
   res_high_po resistor, which holds the unit current at 24.1 uA at tt,
   24.4 uA at ss_cold and 24.6 uA at ff_hot. Its first start-up device
   pulled bias_p to vss and at ss_cold held bias_p below bias_set, which
   starved the follower and locked the loop at 16 uA with the kick still
   on. The kick device now draws from bias_p into the bias resistor, so it
   raises bias_set and releases itself.

5.2 Output following the input common mode
   With the fixed current bias the tail sits near the edge of saturation
   at ss_cold, and while the DC blocks charged through Rf the output
   followed the slowly settling input common mode. Start-up took 4.1 us
   and latch recovery 4.5 us at ss_cold. The replica's gate now follows
   the sums' mid-point (input_mid), which gives 1.85 us and 1.87 us.

5.3 Mirror error of narrow fingers
   One 14 um finger mirrored from a 2 um diode carried 7.7 times the
   diode's current, not 7, and put the output common mode 16 mV high. The
   controlled loads are now drawn in fingers of the diode's width.

5.4 Common-mode loop on the extraction
   The common-mode loop gain stayed near 0 dB between 40 MHz and 150 MHz.
   The extraction gives one shorted dummy of the input pair the tail net's
   whole diffusion (1353 um2 and 9359 um of perimeter), which lifted that
   stretch above 0 dB and left 3 deg of margin at ss_cold. Halving the
   controlled loads' share from 7 to 3.5 units gives 83 deg on the
   extraction at ss_cold and 72 deg at ff_hot. A narrower sense pair also
   worked, but its tail lost headroom at ss_cold and the output common
   mode sat 40 mV low.

5.5 Latch-up rule on the input pair
   A 44 um row of the input pair left its middle fingers 22 um from the
   ring and failed LU.3 (15 um to a tap). Each row is now two segments
   around an n-tap column.

5.6 High-po resistors extracted as generic poly
   A GDS written after ``drc style drc(full)`` in the same Magic session
   lacked the RPM layer (86/20), so its high-po resistors extracted as
   generic poly. The scripts write the GDS and run no DRC of their own.

5.7 Gate resistance of the input pair
   The input pair's fingers are 93.75 um wide and contacted at both ends,
   about 12 ohm of gate resistance per device, which the capacitance-only
   extraction leaves out. A run with that resistance lumped at each gate
   cost 3.8 deg of differential margin at ss_cold and 0.21 dB of noise
   figure at tt. Forty-eight fingers per device would halve it, but the
   TIA would then extract to about 185 MOS devices against 151 and slow
   every two-tone run.

5.8 Resistance of the virtual-ground nets
   sum_p and sum_n ran as 0.4 um metal 2 bands about 400 um long, with Cf
   at one end and the pair's gates near the other, and the extraction,
   being capacitance only, left their resistance out. A nodal solve of
   the drawn geometry with the kit's typical sheet and via resistances
   gave 38.9 and 43.2 ohm from Rin to the gates, 88.6 and 91.5 ohm from Rf
   and 105.1 and 98.5 ohm from Cf (sum_p and sum_n). Each sum now runs on
   a 20 um metal 5 spine beside the axis, with six metal 4 lanes a net
   over the pair that drop to the gate tracks through via stacks of five
   cuts, and Rin and Rf rise through via stacks across their whole heads.
   The same solve gives 0.90 and 0.92 ohm from Rin, 1.32 and 1.34 ohm from
   Rf and 1.08 and 1.05 ohm from Cf. The new wiring adds capacitance that
   the extraction carries (853 fF between the sums against 640 fF), which
   cost 0.1 to 0.7 deg of differential margin in tia_loop.

5.9 Output stage against the comparator's networks
   On the drawn core the comparator's input networks cost about 0.45 dB
   of IIP3 through the TIA's output stage (note 9.2), and the sampler's
   IIP3 loss read 0.57 dB at tt. The output sources now carry 54 units,
   1.3 mA per side, and the second-stage devices are 90 um, so the
   networks' current is a smaller share of the stage's bias. Above the
   Miller zero the loop gain goes as the second stage's gm times the
   nulling resistor, so with the resistor unchanged the differential
   margin fell to 42.8 deg and the common-mode loop became unstable at
   ss_cold. The nulling resistor is halved to 495 ohm, which gives 79.8
   deg and 74.2 deg at ss_cold. Every PMOS on bias_p is now a 10 um by 1 um
   unit at the old W/L, so the tail needs six fingers instead of twelve.
   The whole circuit draws 10.89 mW at tt against 8.39 mW before, and latch
   recovery at ss_cold rose from 1.71 us to 2.43 us, because the
   pull-downs now work against twice the source current.

6 Quad and core layout
======================

6.1 Finger count of the switches
   Sixteen fingers of 5 um doubled the extracted device count of the
   quad. Eight fingers of 10 um give a 51 ps edge at the far end of each
   gate at ss_cold, where four of 20 um would give 124 ps against the
   120 ps limit, so eight were taken.

6.2 LO load of the drawn quad
   The quad's LO wiring adds about 21 fF to each phase, which raises the
   skew at ss_cold from 10.34 ps to 10.89 ps. The core's LO ports end just
   below the quad, and the lo_buffer bench now loads the buffer with the
   core, so that it sees the extracted gates and wiring.

6.3 Decks run outside signoff
   A scratch deck run without signoff's start-up file (``ngbehavior=hsa``)
   read 15.5 ps of skew instead of 10.3 ps. Scratch runs point
   ``SPICE_USERINIT_DIR`` at a signoff run's ``spice`` folder.

6.4 Magic units and the via procedures
   With Magic's units set to microns, the kit's via procedures refused
   every via and left the core's wires open. The core script sets microns
   only while it reads the blocks.

6.5 Label without metal
   A block label with no metal under it reads back as an empty rectangle,
   and the core's probe patch there shorted the comparator. The core
   script now stops with a message when a label has no metal under it.

7 Benches
=========

7.1 Extracted fingers written either way round
   The extraction writes the fingers of one device with source and drain
   in either order, so the loop bench found only half of the common-mode
   sense pair's fingers by their source net and read 148 deg of
   common-mode margin at 17 MHz on the extracted core. The bench now takes
   a finger's source and drain either way round, which gives 58.8 deg at
   58 MHz.

7.2 Sampled DFT of the clocked taps
   A 34-point DFT of the clocked comparator's taps at its internal clock
   edges read the 3.0 MHz product 3.6 to 11.6 dB high at tt, depending on
   the instant taken, even 1 ns ahead of the clock pin. The taps still
   carry the TIA's slow recovery from the previous decision's kickback,
   which depends on that decision and on the dither, and over 34 samples
   of one fixed dither sequence it does not average out. The folding
   figures are therefore taken at the taps of a stopped comparator, and
   the sampled DFT there at 16 phases across the LO period.

7.3 Sampled IM3 against the 870 MHz product
   At the taps of the stopped comparator the IM3 products are 74 dBc
   below the tone at tt and the 870.0 MHz product 94 dBc below it. Over
   16 LO-to-clock phases the folded product moves the sampled 3.0 MHz line
   by up to 0.84 dB, against 0.5 dB allowed, where the single phase of the
   earlier bench showed 0.44 dB. Holding 0.5 dB needs the folded product
   about 25 dB under the IM3 line.

7.4 Untrimmed offset in the function check
   The first whole-circuit run on the extracted core counted 4 wrong
   decisions at tt and 1 at ss_cold. Each came within 18 mV of the
   comparator's threshold at its taps, on one side only, because the drawn
   comparator has a systematic offset that the symmetric schematic lacks.
   The specification takes the comparator's offset untrimmed, so
   sampler_errors now judges each decision against the threshold that the
   decisions themselves show, the level between two neighbouring totals
   that the fewest decisions disagree with, and prints that threshold as
   sampler_offset_mv. A decision on the wrong side of it by more than the
   2 mV guard still counts, and a sampler whose decisions are all alike
   has no threshold and fails the run. The headroom row bounds the offset
   itself.

7.5 Fixed-width resistors in this kit
   The kit notes say that the fixed-width res_high_po subcircuits simulate
   0.9 to 3.4% above the generic model and make no noise in .noise. In the
   kit on this machine, the corner files that signoff includes define each
   of them as a call of the generic model with its fixed width, and the
   comparator's and DAC's resistors gave the same values under both names
   (3998.5 ohm, 8049.1 ohm and 5123 ohm at tt). The noise bench maps them
   to the generic model all the same, so its figure holds on either kind
   of kit, and it still fails unless Rf shows noise.

7.6 Results lost to destroy in the headroom deck
   The first headroom deck computed the dither levels and the search's
   end point with ``let`` after each analysis and then freed the analysis
   with ``destroy``, which removed those vectors with it, so every figure
   came out empty. The results are now declared in the constant plot
   before the first analysis and written into by index.

8 Channel model and controller
==============================

8.1 Comparator noise referred through the input network
   The first noise estimate integrated the comparator's input-referred
   density from .noise over the integration window's sinc^2. Above the
   input network's poles the signal no longer reaches the pair while the
   pair's own noise stays, so the input-referred density rose as the
   sixth power of frequency and the estimate came out at 19,000 LSB at
   ss_cold. The estimate now integrates the pair's output noise current
   over the window and refers it to the IF through the transconductance in
   the IF band, which gave 0.26 LSB at ss_cold.

8.2 Drains held for the noise analysis
   The StrongARM's operating point with the clock high is a decided latch,
   where .noise gives no useful gain. The noise deck holds the shared
   drains at 0.2 V, half the latch NMOS threshold, with voltage sources
   whose currents are read through noiseless current-controlled sources,
   and takes the integration time from a transient of the same
   comparator, the time from its internal clock edge until the drains
   reach 0.4 V with balanced inputs.

8.3 Leg fault near the row's limit
   A 2R leg written at its full length, not shortened for its driver's
   11.8 ohm, gave a major-carry DNL of -0.096 LSB at tt, -0.101 LSB at
   ss_cold and -0.103 LSB at ff_hot against 0.1 LSB, too close to the
   limit for a planted fault that must be caught. The planted model fault
   is a leg driver's NMOS written with the width of one finger, which gave
   -0.25 LSB at tt, -0.24 LSB at ss_cold and -0.28 LSB at ff_hot in the
   dac_static bench.

8.4 Clock waveform lost in the stock flow
   After global routing the flow writes its reference SDC with the clock
   redefined by its period alone, so every later step lost the 10 ns high
   phase and timed the falling-edge registers half a period wrong (a
   final WNS of -18.25 ns). A post-global-route hook reads the
   constraints again, and logic_flow fails unless the final SDC holds what
   synthesis wrote, the propagated clock aside. The flow also passes the
   SDC's period in ns to ABC as ps, so the configuration gives ABC's
   target in ps.

8.5 Where the drawn comparator loses its speed
   The drawn comparator decides at 1 mV in 5.82 ns at ss_cold with the
   input centred on its extracted threshold (+26.2 mV), against 3.99 ns on
   the schematic. Runs on copies of its extraction outside CI, each
   centred again on its own threshold, gave 4.01 ns and an offset of
   -0.05 mV with every wiring capacitor removed, 4.91 ns with only the
   latch nodes' wiring removed and 5.30 ns with only the drains' wiring
   removed. Integrating capacitors of 2.3 um instead of 3.3 um gave
   5.54 ns, latch NMOS of twice the width 5.59 ns, and a drawing without
   the shield between the two latch tracks 5.81 ns. The latch nodes carry
   about 22 fF of wiring each, 8.8 fF of it to vss along their 33 um
   tracks to the output buffers, and even with all of it gone the decision
   takes 4.91 ns, so 5 ns needs the output buffers placed beside the latch
   devices together with smaller integrating capacitors, a new floorplan
   of the comparator. The systematic offset comes from the wiring
   alone. Both stay open; the decision still ends within the 10 ns high
   phase, and sampler_errors is 0 on the extracted core at every corner.

9 Drawn figures and CI time
===========================

9.1 A gain row that could not fail
   The model took its conversion gain from the whole circuit with the
   sampler stopped, divided by the TIA's shape at 2 MHz, and the gain row
   multiplied the shape back, so the row compared the stopped chain with
   the clocked one (0.002 dB) and the port impedance never entered it. The
   model now composes the gain from three block runs: the port impedance
   and the quad's IF current into the TIA (metered in each lead from the
   quad to the TIA's input resistor) from a run of the quad driven by the
   LO buffer and loaded by the TIA and the stopped comparator, and the
   TIA's transimpedance from a current-driven AC run. Both sides are
   compared as IF tone over the source EMF, so the port divider counts. At
   tt on the extracted core the model gave 14.444 dB from the EMF against
   14.451 dB for the clocked chain. With the source resistance left out of
   the model's port divider the model's IF rose from 187 mV to 313 mV,
   4.4 dB, while the gain referred to the port did not move (18.88 dB), so
   the planted fault is aimed at the figure that can see it.

9.2 The sampler's IIP3 loss on the drawn comparator
   Measured against the same extracted core with its comparator's devices
   taken out, connecting the clocked sampler cost 0.57 dB of IIP3 at tt,
   against 0.19 dB between the block schematics. Runs at tt and -25 dBm
   split it. Without the sampler the 3.0 MHz product read -75.2 dBc, with
   the comparator connected and its clock stopped -74.3 dBc, and clocked
   -74.0 dBc. About 0.45 dB of IIP3 is therefore the input networks' load
   on the TIA's output stage, which the output stage of note 5.9 takes
   out, and the rest the clocked comparator. The clocked run also raised
   the IF bins between the lines from about -110 dBc to about -100 dBc,
   which first looked like a spur that the sampler adds. It is the
   simulator's error on the clocked circuit's sharp edges. With reltol at
   1e-4 instead of 1e-3 those bins fell to -113 to -117 dBc, as without
   the sampler, and the two IM3 products read -74.4 and -74.3 dBc. At the
   default tolerance the clocked products moved by up to 0.7 dB between
   two forms of the same netlist (note 9.3), so the clocked two-tone
   figures carry about 0.2 dB of numerical error in IIP3, while runs
   without a clocked comparator agree within 0.05 dB. Folding is not a
   source either: the 870.0 MHz product at the stopped taps is -124.5 dBc.
   The two-tone bench keeps the default tolerance, which a run at 1e-4
   would triple in time, and the datasheet gives the error with the loss.

9.3 Time of the whole-circuit runs
   A clean-clone CI run used 340 CPU-minutes. Three changes leave every
   simulated circuit and window as it was. The whole-circuit transients
   run on KLU, which gave the same waveforms as the sparse solver within
   1e-11 V in 19% less time. The benches that simulate the extracted core
   write each device's parallel fingers as one device of the same model,
   finger count, total width and junction areas. The extraction writes one
   device a finger (253 MOS lines in the whole circuit, 106 after the
   merge), and loading the devices took 69% of the run time. A 0.8 us
   conversion run at tt with nominal models gave the port impedance within
   0.04% and the IF within 0.02% in 58% of the time. The clocked two-tone
   run at reltol 1e-4 gave the worse IM3 product within 0.1 dB of the
   unmerged netlist's. In a mismatch sample
   each merged device draws once for its total area, which has the same
   spread as the fingers drawn one by one. The threshold searches take a
   1 ns longest step, which gave the 16 thresholds of a 100 ps step within
   36 uV (0.005 LSB) in 60% of the time (500 ps gave 3 uV in 68%).

9.4 Runs that were longer than their figures need
   The model's block runs settled for 0.3 us before their 0.5 us window.
   With 0.15 us the port impedance, the quad's current and the IF agreed
   within 0.01%, so they settle for 0.15 us. The compression run stepped
   through eight levels of 0.6 us. P1dB lay between -9 and -7 dBm at every
   corner, and the figure is interpolated between the two levels around
   it, so the levels of -18, -14 and -12 dBm entered no figure (the gain
   at -12 dBm was within 0.09 dB of that at -25 dBm at every corner) and
   were dropped. The run steps from -25 dBm to -10, -8, -6 and -4 dBm. The dither headroom repeated a 3 us two-tone run of the whole
   circuit in each of five mismatch samples, although mismatch moves only
   the offsets. Its margin now comes from the block runs that model_im3
   already makes in each sample: the thresholds' half range and centre
   from the threshold table, the TIA's offset from the conversion run, and
   the IF's two-tone peak bounded by the sum of the two tones, the 2.0 MHz
   tone from the conversion run at -20 dBm and the 2.5 MHz tone through the
   TIA's pole.
